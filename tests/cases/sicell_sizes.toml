# Sizes of both memory cells for the bench tests: the plan's starting point (NMOS unit
# 10/3 um in two half units, PMOS unit 6/1.5 um, 2.8/0.13 um switches), not a sizing result

unit_n = [5.0, 3.0]
unit_p = [3.0, 1.5]
units_n0 = 2
units_mn1 = 2
units_mn2 = 4
units_pr = 2
units_mp1 = 2
units_mp2 = 4
units_inverter_p = 2
units_inverter_n = 2
bias_p = [6.0, 1.5]
bias_n = [10.0, 3.0]
cascode_n_unit = [20.0, 1.0]
cascode_p_unit = [12.0, 1.0]
cascode_n = [40.0, 1.0]
cascode_p = [24.0, 1.0]
cascode_bias_source_p = [1.5, 1.5]
cascode_bias_n = [1.205, 3.0]
cascode_bias_p = [1.0, 3.0]
switch_n = [2.8, 0.13]
switch_p = [2.8, 0.13]
sampler_switch_n = [2.8, 0.13]
sampler_switch_p = [2.8, 0.13]
pmos_switch = "nmos"
memory_switch = "nmos"
input_stage = "diode"
