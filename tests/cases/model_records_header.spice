* ss_hot
.option seed=1 rshunt=1e12
.temp 85
.param vdd=2.375
