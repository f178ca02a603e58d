* core_gain without a load parameter
.param vdd=1.2 vcm={vdd/2} dv=2m
.end
