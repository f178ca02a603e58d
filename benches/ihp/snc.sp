* snc: SNC transfer, a step after t1 that reaches the output only through C_SNC
.param vdd={vdd} vcm={vdd/2} tp=500n tr=1n ts=0.5n dv=2m

XDUT vdd vss inp inn vcm outp outn s se rst snc a1 a2 cha chb fia_integrator

* SUPPLIES AND LOAD
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcm}
CQP outp 0 100f
CQN outn 0 100f

* PHASES
VS s 0 pulse({vdd} 0 245n {tr} {tr} {tp-245n-2*tr} {tp})
VSE se 0 pulse({vdd} 0 160n {tr} {tr} {tp-160n-2*tr} {tp})
VRST rst 0 pulse({vdd} 0 155n {tr} {tr} {tp-155n-2*tr} {tp})
VSNC snc 0 pulse(0 {vdd} 165n {tr} {tr} {247n-165n-tr} {tp})
VA1 a1 0 pulse(0 {vdd} 255n {tr} {tr} {370n-255n-tr} {tp})
VA2 a2 0 pulse(0 {vdd} 375n {tr} {tr} {495n-375n-tr} {tp})
VCHA cha 0 pwl(0 {vdd} 160n {vdd} 161n 0 250n 0 251n {vdd} 370n {vdd} 371n 0 499n 0 500n {vdd}) r=0
VCHB chb 0 pulse({vdd} 0 250n {tr} {tr} {375n-250n-tr} {tp})

* INPUT
* +dv differential at t1 + 2 ns of the second cycle, -dv in the third, each removed after
* C_S and C_SNC have let go of the input; the charge of C_S was fixed at t1
VINP inp 0 pwl(0 {vcm} 662n {vcm} {662n+ts} {vcm+dv/2} 800n {vcm+dv/2} 801n {vcm}
+ 1162n {vcm} {1162n+ts} {vcm-dv/2} 1300n {vcm-dv/2} 1301n {vcm})
VINN inn 0 pwl(0 {vcm} 662n {vcm} {662n+ts} {vcm-dv/2} 800n {vcm-dv/2} 801n {vcm}
+ 1162n {vcm} {1162n+ts} {vcm+dv/2} 1300n {vcm+dv/2} 1301n {vcm})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran 1n 1500n
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
* Drawn C_I over C_S
let ci_over_cs = 2
meas tran in_up find vin at=700n
meas tran in_down find vin at=1200n
* Outputs are read at 494 ns of a cycle, before PH_A2 falls
meas tran o1 find vo at=494n
meas tran o2 find vo at=994n
meas tran o3 find vo at=1494n
let product = ci_over_cs * ((o2 - o1) - (o3 - o2)) / (in_up - in_down)
print product
.endc
.end
