* core_gain: FIA core open-loop gain on reservoir A into C_SNC + C_CLS
.param vdd={vdd} vcm={vdd/2} dv=2m cl=900f
.param tp=500n tr=1n

XDUT vdd vss vcm inp inn outp outn rst rst_b ra ra_b rb rb_b cha cha_b chb chb_b fia_core

* SUPPLIES AND LOAD
* cl is the whole load on each output. The engine predicts core_gain at this value and at the cl
* of each row that sets it through at, so no wiring estimate is added here.
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcm}
CLP outp 0 {cl}
CLN outn 0 {cl}

* PHASES
* Reset and the charge of reservoir A are high from the start of each cycle, so that the
* operating point at t = 0 has every gate and plate tied. Reservoir A is on the rails from
* 165 to 247 ns, and reservoir B stays idle and charged.
VRST rst 0 pulse({vdd} 0 155n {tr} {tr} {tp-155n-2*tr} {tp})
VRSTB rst_b 0 pulse(0 {vdd} 155n {tr} {tr} {tp-155n-2*tr} {tp})
VCHA cha 0 pulse({vdd} 0 160n {tr} {tr} {tp-160n-2*tr} {tp})
VCHAB cha_b 0 pulse(0 {vdd} 160n {tr} {tr} {tp-160n-2*tr} {tp})
VRA ra 0 pulse(0 {vdd} 165n {tr} {tr} 81n {tp})
VRAB ra_b 0 pulse({vdd} 0 165n {tr} {tr} 81n {tp})
VCHB chb 0 {vdd}
VCHBB chb_b 0 0
VRB rb 0 0
VRBB rb_b 0 {vdd}

* INPUT
* +dv differential in the second cycle, -dv in the third, each applied at 158 ns before
* the reservoir connects and removed at 300 ns
VINP inp 0 pwl(0 {vcm} 658n {vcm} 659n {vcm+dv/2} 800n {vcm+dv/2} 801n {vcm}
+ 1158n {vcm} 1159n {vcm-dv/2} 1300n {vcm-dv/2} 1301n {vcm})
VINN inn 0 pwl(0 {vcm} 658n {vcm} 659n {vcm-dv/2} 800n {vcm-dv/2} 801n {vcm}
+ 1158n {vcm} 1159n {vcm+dv/2} 1300n {vcm+dv/2} 1301n {vcm})

.control
tran 0.1n 1400n
let vd = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran in_up find vin at=664n
meas tran in_down find vin at=1164n
meas tran up_start find vd at=664n
meas tran up_end find vd at=747n
meas tran down_start find vd at=1164n
meas tran down_end find vd at=1247n
let a_op = ((up_end - up_start) - (down_end - down_start)) / (in_up - in_down)
let a_op_db = 20 * log10(abs(a_op))
print a_op a_op_db
.endc
.end
