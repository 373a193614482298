* tt
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param ibias=1e-05
