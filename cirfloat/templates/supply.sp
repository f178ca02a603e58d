* supply: average VDD current over cycles 3 to 10, PH_SNC running
.param vdd={vdd} vcm={vdd/2} tp=<<tp>>n tr=<<scale>>n ts=<<0.5 * scale>>n vin=<<0.05 / ideal_gain>>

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
* +vin and -vin differential in turn, each set after PH_S of the cycle before
VINP inp 0 pulse({vcm+vin/2} {vcm-vin/2} <<s_stop + 55 * scale>>n {tr} {tr} {tp-tr} {2*tp})
VINN inn 0 pulse({vcm-vin/2} {vcm+vin/2} <<s_stop + 55 * scale>>n {tr} {tr} {tp-tr} {2*tp})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.control
tran <<scale>>n <<10 * tp>>n
meas tran idd avg i(VDD) from=<<2 * tp>>n to=<<10 * tp>>n
let idd_ua = -1e6 * idd
print idd_ua
.endc
.end
