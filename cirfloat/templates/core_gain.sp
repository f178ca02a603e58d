* core_gain: FIA core open-loop gain on reservoir A into C_SNC + C_CLS
.param vdd={vdd} vcm={vdd/2} dv=2m cl=<<round(c_load)>>f
.param tp=<<tp>>n tr=<<scale>>n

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
* <<snc_start>> to <<snc_stop>> ns, and reservoir B stays idle and charged.
VRST rst 0 pulse({vdd} 0 <<rst_stop>>n {tr} {tr} {tp-<<rst_stop>>n-2*tr} {tp})
VRSTB rst_b 0 pulse(0 {vdd} <<rst_stop>>n {tr} {tr} {tp-<<rst_stop>>n-2*tr} {tp})
VCHA cha 0 pulse({vdd} 0 <<cha1_stop>>n {tr} {tr} {tp-<<cha1_stop>>n-2*tr} {tp})
VCHAB cha_b 0 pulse(0 {vdd} <<cha1_stop>>n {tr} {tr} {tp-<<cha1_stop>>n-2*tr} {tp})
VRA ra 0 pulse(0 {vdd} <<snc_start>>n {tr} {tr} <<snc_stop - snc_start - scale>>n {tp})
VRAB ra_b 0 pulse({vdd} 0 <<snc_start>>n {tr} {tr} <<snc_stop - snc_start - scale>>n {tp})
VCHB chb 0 {vdd}
VCHBB chb_b 0 0
VRB rb 0 0
VRBB rb_b 0 {vdd}

* INPUT
* +dv differential in the second cycle, -dv in the third, each applied at <<se_stop - 2 * scale>> ns before
* the reservoir connects and removed at <<snc_stop + 53 * scale>> ns
VINP inp 0 pwl(0 {vcm} <<tp + se_stop - 2 * scale>>n {vcm} <<tp + se_stop - scale>>n {vcm+dv/2} <<tp + snc_stop + 53 * scale>>n {vcm+dv/2} <<tp + snc_stop + 54 * scale>>n {vcm}
+ <<2 * tp + se_stop - 2 * scale>>n {vcm} <<2 * tp + se_stop - scale>>n {vcm-dv/2} <<2 * tp + snc_stop + 53 * scale>>n {vcm-dv/2} <<2 * tp + snc_stop + 54 * scale>>n {vcm})
VINN inn 0 pwl(0 {vcm} <<tp + se_stop - 2 * scale>>n {vcm} <<tp + se_stop - scale>>n {vcm-dv/2} <<tp + snc_stop + 53 * scale>>n {vcm-dv/2} <<tp + snc_stop + 54 * scale>>n {vcm}
+ <<2 * tp + se_stop - 2 * scale>>n {vcm} <<2 * tp + se_stop - scale>>n {vcm+dv/2} <<2 * tp + snc_stop + 53 * scale>>n {vcm+dv/2} <<2 * tp + snc_stop + 54 * scale>>n {vcm})

.control
tran <<0.1 * scale>>n <<2 * tp + snc_stop + 153 * scale>>n
let vd = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran in_up find vin at=<<tp + snc_start - scale>>n
meas tran in_down find vin at=<<2 * tp + snc_start - scale>>n
meas tran up_start find vd at=<<tp + snc_start - scale>>n
meas tran up_end find vd at=<<tp + snc_stop>>n
meas tran down_start find vd at=<<2 * tp + snc_start - scale>>n
meas tran down_end find vd at=<<2 * tp + snc_stop>>n
let a_op = ((up_end - up_start) - (down_end - down_start)) / (in_up - in_down)
let a_op_db = 20 * log10(abs(a_op))
print a_op a_op_db
.endc
.end
