# Inputs of the clock-feedthrough analysis (analysis/cft.py) for the first sizing run, with a
# diode input and a PMOS inverter of two half units (4.5/3 um NMOS and 3/1.5 um PMOS half units,
# 4.5/0.13 um NMOS switches on both memories and on the PMOS samplers), from ngspice runs of the
# plain netlists of blocks/sicell/netlist.py. The sizing script now measures these inputs itself
# at every condition, and this file stays as a test input of the file format. The keys are those of tests/cases/cft_inputs.toml.
#
# The steps were read as benches/dv.sp reads them, at five input levels from -10 to +10 uA,
# but on every memory gate of both cells, and fitted as a zero-input step and a slope by
# fit_step_slope. gm_id_n is M0's and gm_id_p is MpR's, lambda_n is Mn1's and lambda_p is
# Mp1's gds over ids, vgs_n_v is iin and vsg_p_v is MpR's source-gate voltage, all at zero
# input with the switches closed. Each drain_mv entry is the copy's current error against
# its reference over lambda at -10, 0 and +10 uA, which folds the knee of the PMOS inverter
# at +10 uA into c1 and c2. The memories and samplers are read with the switches closed and
# the inverters in the hold, 200 ns after the switches open, because the inverters then
# carry the held currents, about 3.5 uA from the tracked ones, and the knee moves with
# that. The sigmas are those of cft_inputs.toml.
#
# These are schematic-level figures at 27 C and 1.2 V, and they move with every sizing run.

[common]
bias_ua = 20.0
amplitude_ua = 10.0
vdd_v = 1.2
load_v = 0.6
sigma_vt_n_mv = 1.144
sigma_vt_p_mv = 1.324

[corner.tt]
gm_id_n = 9.242
gm_id_p = 5.246
dv_n_mv = -17.845
dv_n_slope = 0.0376
basic_dv_n_mv = -17.697
basic_dv_n_slope = 0.0334
dv_n2_ratio = 1.0239
dv_p_mv = -37.608
dv_p_slope = 0.0
lambda_n = 0.341
lambda_p = 0.384
vgs_n_v = 0.408
vsg_p_v = 0.698

[corner.tt.drain_mv]
basic_mn1 = [7.35, -8.71, 15.67]
basic_mp1 = [-2.46, 0, 0]
mn1 = [3.81, -19, 11.01]
mn2 = [7.36, -8.71, 15.64]
mp1 = [0.75, 0, 0]
mp2 = [-1.13, 0, 0]
inverter_p = [-0.54, -3.99, -5.13]
inverter_n = [6.74, -0.01, 0.02]

[corner.ss]
gm_id_n = 9.112
gm_id_p = 5.204
dv_n_mv = -17.089
dv_n_slope = 0.0353
basic_dv_n_mv = -17.104
basic_dv_n_slope = 0.0318
dv_n2_ratio = 1.0199
dv_p_mv = -37.519
dv_p_slope = 0.0000
lambda_n = 0.342
lambda_p = 0.431
vgs_n_v = 0.448
vsg_p_v = 0.749

[corner.ss.drain_mv]
basic_mn1 = [5.74, -5.62, 7.6]
basic_mp1 = [-3.3, 0, 0]
mn1 = [0.13, -18.12, -1.27]
mn2 = [5.75, -5.62, 7.57]
mp1 = [0.02, 0, 0]
mp2 = [-1.52, 0, 0]
inverter_p = [-0.82, -4.58, -5.99]
inverter_n = [5.1, 0.01, -0.02]

[corner.ff]
gm_id_n = 9.387
gm_id_p = 5.316
dv_n_mv = -18.747
dv_n_slope = 0.0397
basic_dv_n_mv = -18.355
basic_dv_n_slope = 0.0345
dv_n2_ratio = 1.0345
dv_p_mv = -37.608
dv_p_slope = 0.0000
lambda_n = 0.341
lambda_p = 0.346
vgs_n_v = 0.369
vsg_p_v = 0.645

[corner.ff.drain_mv]
basic_mn1 = [9.14, -18.21, 35.49]
basic_mp1 = [-1.37, 0, 0]
mn1 = [7.58, -27.08, 33.22]
mn2 = [9.12, -18.23, 35.57]
mp1 = [1.58, 0, 0]
mp2 = [-0.59, 0, 0]
inverter_p = [-0.12, -3.35, -3.63]
inverter_n = [8.38, 0, -0.05]

[corner.sf]
gm_id_n = 9.176
gm_id_p = 5.254
dv_n_mv = -17.482
dv_n_slope = 0.0357
basic_dv_n_mv = -17.403
basic_dv_n_slope = 0.0325
dv_n2_ratio = 1.0200
dv_p_mv = -35.759
dv_p_slope = 0.0000
lambda_n = 0.338
lambda_p = 0.404
vgs_n_v = 0.428
vsg_p_v = 0.672

[corner.sf.drain_mv]
basic_mn1 = [6.6, -6.83, 10.67]
basic_mp1 = [-1.92, 0, 0]
mn1 = [4, -16.7, 7.26]
mn2 = [6.61, -6.83, 10.64]
mp1 = [0.85, 0, 0]
mp2 = [-0.84, 0, 0]
inverter_p = [-0.33, -3.58, -4.66]
inverter_n = [5.97, 0, 0]

[corner.fs]
gm_id_n = 9.314
gm_id_p = 5.253
dv_n_mv = -18.253
dv_n_slope = 0.0394
basic_dv_n_mv = -18.014
basic_dv_n_slope = 0.0342
dv_n2_ratio = 1.0293
dv_p_mv = -39.576
dv_p_slope = 0.0
lambda_n = 0.345
lambda_p = 0.368
vgs_n_v = 0.388
vsg_p_v = 0.723

[corner.fs.drain_mv]
basic_mn1 = [8.08, -11.78, 22.92]
basic_mp1 = [-2.94, 0, 0]
mn1 = [3.66, -22.55, 16.97]
mn2 = [8.07, -11.78, 22.96]
mp1 = [0.68, 0, 0]
mp2 = [-1.38, 0, 0]
inverter_p = [-0.68, -4.32, -5.63]
inverter_n = [7.48, 0, 0]
