# A hand-made device table for the lookup tests, in the layout that devices.py writes.

[meta]
kit = "ihp-sg13g2"
quick = false
corners = ["tt"]

[[device]]
corner = "tt"
type = "nmos"
l = 4.0
w = 8.0
density = [1.0, 4.0, 16.0]
current = [8.0, 32.0, 128.0]
vgs = [0.4, 0.6, 0.8]
gm_id = [20.0, 12.0, 6.0]
vdsat = [0.1, 0.15, 0.25]
vth = [0.3, 0.3, 0.3]
gds = [0.1, 0.3, 0.9]
lambda = [0.1, 0.08, 0.06]
cgg = [20.0, 22.0, 24.0]
vds_gds = [0.35, 0.4, 0.5]

[[device]]
corner = "tt"
type = "nmos"
l = 1.0
w = 8.0
density = [1.0, 4.0, 16.0]
current = [8.0, 32.0, 128.0]
vgs = [0.3, 0.5, 0.7]
gm_id = [22.0, 14.0, 8.0]
vdsat = [0.1, 0.14, 0.2]
vth = [0.28, 0.28, 0.28]
gds = [0.2, 0.6, 1.8]
lambda = [0.3, 0.2, 0.1]
cgg = [5.0, 6.0, 7.0]
vds_gds = [0.35, 0.39, 0.45]

[[mismatch]]
type = "nmos"
w = 8.0
l = 3.0
current = 20.0
samples = 40
gm_id = 11.0
sigma_di_i = 0.01
sigma_dvt = 0.9
