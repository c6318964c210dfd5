# Inputs of the clock-feedthrough analysis (analysis/cft.py), one table per corner.
#
# A key in [common] holds for every corner unless the corner's own table gives it.
# Each corner needs every key below, with exactly one of k_n_ua_per_v2 and gm_id_n
# (and of k_p_ua_per_v2 and gm_id_p), taken at the bias current.
#
# dv_n_mv and dv_p_mv are the signed steps of the NMOS memory's and the PMOS sampler's
# gate voltage when the switch opens (after minus before, as the dv bench prints them),
# at zero input. An NMOS switch gives a negative step and a PMOS switch a positive one.
# dv_n_slope and dv_p_slope are the change of each step per volt of M0's gate voltage
# change (mV per mV). dv_n_mv is the compensated cell's Mn1 step. The basic cell takes the
# same step unless basic_dv_n_mv and basic_dv_n_slope give its own (both or neither), and
# Mn2 takes exactly half of it unless dv_n2_ratio gives 2 dV_Mn2 / dV_Mn1.
# Mp2 takes exactly half of dv_p_mv unless dv_p2_ratio gives 2 dV_Mp2 / dV_Mp1, and MpR
# carries M0's current unless reference_error gives MpR's over M0's less one.
#
# drain_mv gives, for each mirror copy, its drain-source voltage minus its reference's
# as c0 + c1 x + c2 x^2 with x = i/I, in mV. That is the drain voltage difference for an
# NMOS copy and its negative for a PMOS copy. Only lambda times this enters, so a
# current dependence of lambda near the knee is folded into c1 and c2. The basic cell
# has basic_mn1 (against M0) and basic_mp1 (the fixed source against the bias
# reference). The compensated cell has mn1 and mn2 (against M0), mp1 and mp2 (against
# MpR), and the output devices of its two inverters (inverter_p, inverter_n).
#
# vgs_n_v and vsg_p_v are a memory device's gate voltages at the bias current. They set
# the current of an inverter that is driven from iout (the inverter_reversed faults).
#
# sigma_vt_n_mv and sigma_vt_p_mv are the threshold sigmas of one NMOS half unit (4.5/3 um)
# and one PMOS half unit (3/1.5 um) of the current sizing, and a device of k half units has
# sigma over sqrt(k). Each is the sigma_dvt of a simulated pair in blocks/sicell/devices.toml
# (the pair's current sigma over its gm/Id), over sqrt(2) for one device and scaled to the
# half unit's area: 1.213 mV of the 8/3 um NMOS pair gives 1.213 / sqrt(2) * sqrt(24 / 13.5),
# and 1.873 mV of the 3/1.5 um PMOS pair gives 1.873 / sqrt(2). These fold the current
# factor, dw and dl into the threshold, so they stand 8 % (NMOS) and 28 % (PMOS) above the
# kit's A_VT alone.
#
# These numbers are plausible starting values for 8/3 um NMOS units, not simulation results,
# except the sigmas. tests/cases/cft_sizing.toml holds simulated inputs of the current sizing.

[common]
bias_ua = 20.0
amplitude_ua = 10.0
vdd_v = 1.2
load_v = 0.6
lambda_n = 0.08
lambda_p = 0.12
sigma_vt_n_mv = 1.144
sigma_vt_p_mv = 1.324

[common.drain_mv]
basic_mn1 = [3.0, -8.0, 4.0]
basic_mp1 = [2.0, 0.0, 0.0]
mn1 = [3.0, -8.0, 4.0]
mn2 = [3.5, -8.0, 4.0]
mp1 = [2.0, 0.0, 0.0]
mp2 = [2.0, 0.0, 0.0]
inverter_p = [1.5, 5.0, 2.0]
inverter_n = [1.0, 0.0, 0.0]

[corner.tt]
gm_id_n = 9.0
gm_id_p = 5.5
dv_n_mv = -12.6
dv_p_mv = 9.0
dv_n_slope = 0.026
dv_p_slope = 0.0
vgs_n_v = 0.44
vsg_p_v = 0.66

[corner.ss]
gm_id_n = 9.6
gm_id_p = 5.8
dv_n_mv = -11.8
dv_p_mv = 7.5
dv_n_slope = 0.030
dv_p_slope = 0.0
vgs_n_v = 0.48
vsg_p_v = 0.71

[corner.ff]
gm_id_n = 8.4
gm_id_p = 5.2
dv_n_mv = -13.0
dv_p_mv = 10.5
dv_n_slope = 0.022
dv_p_slope = 0.0
vgs_n_v = 0.40
vsg_p_v = 0.61

[corner.ff.drain_mv]
basic_mn1 = [19.0, -14.0, 7.0]
mn1 = [19.0, -14.0, 7.0]
mn2 = [19.5, -14.0, 7.0]

[corner.sf]
gm_id_n = 9.3
gm_id_p = 5.3
dv_n_mv = -12.1
dv_p_mv = 10.0
dv_n_slope = 0.028
dv_p_slope = 0.0
vgs_n_v = 0.47
vsg_p_v = 0.62

[corner.fs]
gm_id_n = 8.8
gm_id_p = 5.7
dv_n_mv = -12.9
dv_p_mv = 7.0
dv_n_slope = 0.024
dv_p_slope = 0.0
vgs_n_v = 0.41
vsg_p_v = 0.70
