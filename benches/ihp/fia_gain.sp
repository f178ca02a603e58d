* fia_gain: FIA open-loop gain in the integrator during PH_SNC, step at t1 + 2 ns
.param vdd={vdd} vcm={vdd/2} dv=2m tp=500n tr=1n ts=0.5n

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
* +dv differential at t1 + 2 ns of the second cycle, -dv in the third, each removed at 800 ns
* and 1300 ns, after C_S and C_SNC have let go of the input
VINP inp 0 pwl(0 {vcm} 662n {vcm} {662n+ts} {vcm+dv/2} 800n {vcm+dv/2} 801n {vcm}
+ 1162n {vcm} {1162n+ts} {vcm-dv/2} 1300n {vcm-dv/2} 1301n {vcm})
VINN inn 0 pwl(0 {vcm} 662n {vcm} {662n+ts} {vcm-dv/2} 800n {vcm-dv/2} 801n {vcm}
+ 1162n {vcm} {1162n+ts} {vcm+dv/2} 1300n {vcm+dv/2} 1301n {vcm})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran 1n 1400n
let vx = v(xdut.xp) - v(xdut.xn)
let vf = v(xdut.fp) - v(xdut.fn)
let vsnc = v(xdut.sncp) - v(xdut.sncn)
meas tran x_up_start find vx at=661.5n
meas tran x_up_end find vx at=746.5n
meas tran f_up_start find vf at=664.5n
meas tran snc_up_end find vsnc at=746.5n
meas tran x_down_start find vx at=1161.5n
meas tran x_down_end find vx at=1246.5n
meas tran f_down_start find vf at=1164.5n
meas tran snc_down_end find vsnc at=1246.5n
let a_op = ((snc_up_end - f_up_start) - (snc_down_end - f_down_start)) / ((x_up_end - x_up_start) - (x_down_end - x_down_start))
let a_op_db = 20 * log10(abs(a_op))
print a_op a_op_db
.endc
.end
