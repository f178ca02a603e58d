* offset: input-referred offset from the drift at zero input, PH_SNC low in cycles 1 to 3 and running in 4 and 5
.param vdd={vdd} vcm={vdd/2} tp=<<tp>>n tr=<<scale>>n ts=<<0.5 * scale>>n dvin=10m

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
VSNC snc 0 pulse(0 {vdd} {3*tp+<<snc_start>>n} {tr} {tr} {<<snc_stop>>n-<<snc_start>>n-tr} {tp})
VA1 a1 0 pulse(0 {vdd} <<a1_start>>n {tr} {tr} {<<a1_stop>>n-<<a1_start>>n-tr} {tp})
VA2 a2 0 pulse(0 {vdd} <<a2_start>>n {tr} {tr} {<<a2_stop>>n-<<a2_start>>n-tr} {tp})
VCHA cha 0 pwl(0 {vdd} <<cha1_stop>>n {vdd} <<cha1_stop + scale>>n 0 <<cha2_start>>n 0 <<cha2_start + scale>>n {vdd} <<cha2_stop>>n {vdd} <<cha2_stop + scale>>n 0 <<tp - scale>>n 0 <<tp>>n {vdd}) r=0
VCHB chb 0 pulse({vdd} 0 <<chb_stop - tp>>n {tr} {tr} {<<chb_start>>n-<<chb_stop - tp>>n-tr} {tp})

* INPUT
* Zero in cycles 1, 2 and 4; a known step of dvin in cycles 3 and 5
VINP inp 0 pwl(0 {vcm} <<tp + s_stop + 55 * scale>>n {vcm} <<tp + s_stop + 56 * scale>>n {vcm+dvin/2} <<2 * tp + s_stop + 55 * scale>>n {vcm+dvin/2} <<2 * tp + s_stop + 56 * scale>>n {vcm}
+ <<3 * tp + s_stop + 55 * scale>>n {vcm} <<3 * tp + s_stop + 56 * scale>>n {vcm+dvin/2})
VINN inn 0 pwl(0 {vcm} <<tp + s_stop + 55 * scale>>n {vcm} <<tp + s_stop + 56 * scale>>n {vcm-dvin/2} <<2 * tp + s_stop + 55 * scale>>n {vcm-dvin/2} <<2 * tp + s_stop + 56 * scale>>n {vcm}
+ <<3 * tp + s_stop + 55 * scale>>n {vcm} <<3 * tp + s_stop + 56 * scale>>n {vcm-dvin/2})

* OPERATING POINT
* The SNC capacitors float at the start, with PH_SNC and PH_A1 low. Starting them at vcm lets
* the operating point converge directly, without the transient fallback.
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
* A <<50 * scale>> ns step limit lets the error control put the time points on the clock edges. The run
* ends after the last reading, before the last PH_A2 edge.
tran <<scale>>n <<4 * tp + a2_stop>>n 0 <<50 * scale>>n
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran step find vin at=<<2 * tp + se_stop + 40 * scale>>n
meas tran step_snc find vin at=<<4 * tp + se_stop + 40 * scale>>n
* Readings at <<a2_stop - scale>> ns of each cycle, before PH_A2 falls
meas tran o1 find vo at=<<a2_stop - scale>>n
meas tran o2 find vo at=<<tp + a2_stop - scale>>n
meas tran o3 find vo at=<<2 * tp + a2_stop - scale>>n
meas tran o4 find vo at=<<3 * tp + a2_stop - scale>>n
meas tran o5 find vo at=<<4 * tp + a2_stop - scale>>n
let drift = o2 - o1
let gain = (o3 - o2 - drift) / step
let drift_snc = o4 - o3
let gain_snc = (o5 - o4 - drift_snc) / step_snc
let vos_mv = 1000 * drift / gain
let vos_snc_mv = 1000 * drift_snc / gain_snc
print gain gain_snc vos_mv vos_snc_mv
.endc
.end
