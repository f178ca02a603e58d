* cls_gain: effective gain with CLS, output step over the summing-node error at the end of PH_A2
.param vdd={vdd} vcm={vdd/2} tp=500n tr=1n ts=0.5n vstate=0 ds=40m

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
* The first cycle walks the differential output to vstate - ds/2, the second holds it and
* the third steps it by ds; each input is set after PH_S of the cycle before
.param vwalk={vstate-ds/2}
VINP inp 0 pwl(0 {vcm+vwalk} 300n {vcm+vwalk} 301n {vcm} 800n {vcm} 801n {vcm+ds/2})
VINN inn 0 pwl(0 {vcm-vwalk} 300n {vcm-vwalk} 301n {vcm} 800n {vcm} 801n {vcm-ds/2})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran 1n 1500n
let vo = v(outp) - v(outn)
let vx = v(xdut.xp) - v(xdut.xn)
* Read at 494 ns of a cycle, before PH_A2 falls
meas tran o_hold find vo at=994n
meas tran x_hold find vx at=994n
meas tran o_step find vo at=1494n
meas tran x_step find vx at=1494n
let a_eff = (o_step - o_hold) / (x_step - x_hold)
let a_eff_db = 20 * log10(abs(a_eff))
print a_eff a_eff_db
.endc
.end
