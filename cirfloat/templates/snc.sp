* snc: SNC transfer, a step after t1 that reaches the output only through C_SNC
.param vdd={vdd} vcm={vdd/2} tp=<<tp>>n tr=<<scale>>n ts=<<0.5 * scale>>n dv=2m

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
* +dv differential at t1 + <<2 * scale>> ns of the second cycle, -dv in the third, each removed after
* C_S and C_SNC have let go of the input; the charge of C_S was fixed at t1
VINP inp 0 pwl(0 {vcm} <<tp + se_stop + 2 * scale>>n {vcm} {<<tp + se_stop + 2 * scale>>n+ts} {vcm+dv/2} <<tp + s_stop + 55 * scale>>n {vcm+dv/2} <<tp + s_stop + 56 * scale>>n {vcm}
+ <<2 * tp + se_stop + 2 * scale>>n {vcm} {<<2 * tp + se_stop + 2 * scale>>n+ts} {vcm-dv/2} <<2 * tp + s_stop + 55 * scale>>n {vcm-dv/2} <<2 * tp + s_stop + 56 * scale>>n {vcm})
VINN inn 0 pwl(0 {vcm} <<tp + se_stop + 2 * scale>>n {vcm} {<<tp + se_stop + 2 * scale>>n+ts} {vcm-dv/2} <<tp + s_stop + 55 * scale>>n {vcm-dv/2} <<tp + s_stop + 56 * scale>>n {vcm}
+ <<2 * tp + se_stop + 2 * scale>>n {vcm} {<<2 * tp + se_stop + 2 * scale>>n+ts} {vcm+dv/2} <<2 * tp + s_stop + 55 * scale>>n {vcm+dv/2} <<2 * tp + s_stop + 56 * scale>>n {vcm})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran <<scale>>n <<3 * tp>>n
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
* Drawn C_I over C_S
let ci_over_cs = <<ci_units / cs_units>>
meas tran in_up find vin at=<<tp + se_stop + 40 * scale>>n
meas tran in_down find vin at=<<2 * tp + se_stop + 40 * scale>>n
* Outputs are read at <<a2_stop - scale>> ns of a cycle, before PH_A2 falls
meas tran o1 find vo at=<<a2_stop - scale>>n
meas tran o2 find vo at=<<tp + a2_stop - scale>>n
meas tran o3 find vo at=<<2 * tp + a2_stop - scale>>n
let product = ci_over_cs * ((o2 - o1) - (o3 - o2)) / (in_up - in_down)
print product
.endc
.end
