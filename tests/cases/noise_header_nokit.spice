* A header of a kit that is not installed
.lib nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
