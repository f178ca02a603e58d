* supply: average VDD current over cycles 3 to 10, PH_SNC running
.param vdd={vdd} vcm={vdd/2} tp=500n tr=1n ts=0.5n vin=0.1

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
* +vin and -vin differential in turn, each set after PH_S of the cycle before
VINP inp 0 pulse({vcm+vin/2} {vcm-vin/2} 300n {tr} {tr} {tp-tr} {2*tp})
VINN inn 0 pulse({vcm-vin/2} {vcm+vin/2} 300n {tr} {tr} {tp-tr} {2*tp})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.control
tran 1n 5000n
meas tran idd avg i(VDD) from=1000n to=5000n
let idd_ua = -1e6 * idd
print idd_ua
.endc
.end
