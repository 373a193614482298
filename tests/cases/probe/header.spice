* tt
.lib /kit/cornerMOShv.lib mos_tt
.param vdd=3.3
.param ibias=1e-05
