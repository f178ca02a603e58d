* core_gain with the load in pF
.param vdd=1.2 vcm={vdd/2} dv=2m cl=0.85p
.end
