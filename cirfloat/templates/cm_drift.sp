* cm_drift: output common mode over one amplification, at the end of PH_A2 against the start of PH_A1
.param vdd={vdd} vcm={vdd/2} tp=<<tp>>n tr=<<scale>>n ts=<<0.5 * scale>>n vwalk=<<output_range_v>>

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
* The first cycle walks the differential output to vwalk, the next two hold it
VINP inp 0 pwl(0 {vcm+vwalk<<times(0.5 / ideal_gain)>>} <<s_stop + 55 * scale>>n {vcm+vwalk<<times(0.5 / ideal_gain)>>} <<s_stop + 56 * scale>>n {vcm})
VINN inn 0 pwl(0 {vcm-vwalk<<times(0.5 / ideal_gain)>>} <<s_stop + 55 * scale>>n {vcm-vwalk<<times(0.5 / ideal_gain)>>} <<s_stop + 56 * scale>>n {vcm})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran <<scale>>n <<3 * tp>>n
let vcm_out = (v(outp) + v(outn)) / 2
meas tran cm_start find vcm_out at=<<2 * tp + a1_start - scale>>n
* The end is read at <<a2_stop - scale>> ns of the cycle, before PH_A2 falls
meas tran cm_end find vcm_out at=<<2 * tp + a2_stop - scale>>n
let dvcm_mv = 1000 * (cm_end - cm_start)
print dvcm_mv
.endc
.end
