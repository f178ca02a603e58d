* transfer_check: pole from the decay of a held state and input gain from a single step
.param vdd={vdd} vcm={vdd/2} tp=<<tp>>n tr=<<scale>>n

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
* Four cycles of +<<200 * output_range_v / ideal_gain>> mV walk the output up, five at zero let it decay, eight of -<<200 * output_range_v / ideal_gain>> mV walk it
* down and five more let it decay; a last +<<200 * output_range_v / ideal_gain>> mV cycle is the single step. Each value is set
* at <<s_stop + 55 * scale>> ns of the cycle before it is sampled.
VU ud 0 pwl(0 0 <<s_stop + 55 * scale>>n 0 <<s_stop + 56 * scale>>n <<200 * output_range_v / ideal_gain>>m <<4 * tp + s_stop + 55 * scale>>n <<200 * output_range_v / ideal_gain>>m <<4 * tp + s_stop + 56 * scale>>n 0 <<9 * tp + s_stop + 55 * scale>>n 0 <<9 * tp + s_stop + 56 * scale>>n -<<200 * output_range_v / ideal_gain>>m <<17 * tp + s_stop + 55 * scale>>n -<<200 * output_range_v / ideal_gain>>m <<17 * tp + s_stop + 56 * scale>>n 0
+ <<22 * tp + s_stop + 55 * scale>>n 0 <<22 * tp + s_stop + 56 * scale>>n <<200 * output_range_v / ideal_gain>>m)
EINP inp vcm ud 0 0.5
EINN inn vcm ud 0 -0.5
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran <<scale>>n <<23 * tp + a2_stop>>n 0 <<50 * scale>>n
let vo = v(outp) - v(outn)

* Outputs at <<a2_stop - scale>> ns of a cycle, before PH_A2 falls. The decays of both signs are taken
* together, so that the offset drops out.
meas tran top_start find vo at=<<4 * tp + a2_stop - scale>>n
meas tran top_end find vo at=<<9 * tp + a2_stop - scale>>n
meas tran bottom_start find vo at=<<17 * tp + a2_stop - scale>>n
meas tran bottom_end find vo at=<<22 * tp + a2_stop - scale>>n
meas tran step find v(ud) at=<<23 * tp + se_stop - 10 * scale>>n
meas tran step_end find vo at=<<23 * tp + a2_stop - scale>>n
let pole = ((top_end - bottom_end) / (top_start - bottom_start)) ^ 0.2
let leak_pct = 100 * (1 - pole)
let g = (step_end - pole * bottom_end) / step
print pole leak_pct g
.endc
.end
