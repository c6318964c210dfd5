* The header that signoff writes for tt, with the kit's libraries found through the .spiceinit's sourcepath
.lib cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
