* fia_gain: FIA open-loop gain in the integrator during PH_SNC, step at t1 + <<2 * scale>> ns
.param vdd={vdd} vcm={vdd/2} dv=2m tp=<<tp>>n tr=<<scale>>n ts=<<0.5 * scale>>n

XDUT vdd vss inp inn vcm outp outn s se rst snc a1 a2 cha chb fia_integrator

* SUPPLIES AND LOAD
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcm}
CQP outp 0 <<next_stage_ff>>f
CQN outn 0 <<next_stage_ff>>f

* PHASES
VS s 0 pulse({vdd} 0 <<s_stop>>n {tr} {tr} {tp-<<s_stop>>n-2*tr} {tp})
VSE se 0 pulse({vdd} 0 <<se_stop>>n {tr} {tr} {tp-<<se_stop>>n-2*tr} {tp})
VRST rst 0 pulse({vdd} 0 <<rst_stop>>n {tr} {tr} {tp-<<rst_stop>>n-2*tr} {tp})
VSNC snc 0 pulse(0 {vdd} <<snc_start>>n {tr} {tr} {<<snc_stop>>n-<<snc_start>>n-tr} {tp})
VA1 a1 0 pulse(0 {vdd} <<a1_start>>n {tr} {tr} {<<a1_stop>>n-<<a1_start>>n-tr} {tp})
VA2 a2 0 pulse(0 {vdd} <<a2_start>>n {tr} {tr} {<<a2_stop>>n-<<a2_start>>n-tr} {tp})
VCHA cha 0 pwl(0 {vdd} <<cha1_stop>>n {vdd} <<cha1_stop + scale>>n 0 <<cha2_start>>n 0 <<cha2_start + scale>>n {vdd} <<cha2_stop>>n {vdd} <<cha2_stop + scale>>n 0 <<tp - scale>>n 0 <<tp>>n {vdd}) r=0
VCHB chb 0 pulse({vdd} 0 <<chb_stop - tp>>n {tr} {tr} {<<chb_start>>n-<<chb_stop - tp>>n-tr} {tp})

* INPUT
* +dv differential at t1 + <<2 * scale>> ns of the second cycle, -dv in the third, each removed at <<tp + s_stop + 55 * scale>> ns
* and <<2 * tp + s_stop + 55 * scale>> ns, after C_S and C_SNC have let go of the input
VINP inp 0 pwl(0 {vcm} <<tp + se_stop + 2 * scale>>n {vcm} {<<tp + se_stop + 2 * scale>>n+ts} {vcm+dv/2} <<tp + s_stop + 55 * scale>>n {vcm+dv/2} <<tp + s_stop + 56 * scale>>n {vcm}
+ <<2 * tp + se_stop + 2 * scale>>n {vcm} {<<2 * tp + se_stop + 2 * scale>>n+ts} {vcm-dv/2} <<2 * tp + s_stop + 55 * scale>>n {vcm-dv/2} <<2 * tp + s_stop + 56 * scale>>n {vcm})
VINN inn 0 pwl(0 {vcm} <<tp + se_stop + 2 * scale>>n {vcm} {<<tp + se_stop + 2 * scale>>n+ts} {vcm-dv/2} <<tp + s_stop + 55 * scale>>n {vcm-dv/2} <<tp + s_stop + 56 * scale>>n {vcm}
+ <<2 * tp + se_stop + 2 * scale>>n {vcm} {<<2 * tp + se_stop + 2 * scale>>n+ts} {vcm+dv/2} <<2 * tp + s_stop + 55 * scale>>n {vcm+dv/2} <<2 * tp + s_stop + 56 * scale>>n {vcm})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran <<scale>>n <<2 * tp + s_stop + 155 * scale>>n
let vx = v(xdut.xp) - v(xdut.xn)
let vf = v(xdut.fp) - v(xdut.fn)
let vsnc = v(xdut.sncp) - v(xdut.sncn)
meas tran x_up_start find vx at=<<tp + se_stop + 1.5 * scale>>n
meas tran x_up_end find vx at=<<tp + snc_stop - 0.5 * scale>>n
meas tran f_up_start find vf at=<<tp + snc_start - 0.5 * scale>>n
meas tran snc_up_end find vsnc at=<<tp + snc_stop - 0.5 * scale>>n
meas tran x_down_start find vx at=<<2 * tp + se_stop + 1.5 * scale>>n
meas tran x_down_end find vx at=<<2 * tp + snc_stop - 0.5 * scale>>n
meas tran f_down_start find vf at=<<2 * tp + snc_start - 0.5 * scale>>n
meas tran snc_down_end find vsnc at=<<2 * tp + snc_stop - 0.5 * scale>>n
let a_op = ((snc_up_end - f_up_start) - (snc_down_end - f_down_start)) / ((x_up_end - x_up_start) - (x_down_end - x_down_start))
let a_op_db = 20 * log10(abs(a_op))
print a_op a_op_db
.endc
.end
