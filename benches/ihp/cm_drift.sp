* cm_drift: output common mode over one amplification, at the end of PH_A2 against the start of PH_A1
.param vdd={vdd} vcm={vdd/2} tp=500n tr=1n ts=0.5n vwalk=0.2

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
* The first cycle walks the differential output to vwalk, the next two hold it
VINP inp 0 pwl(0 {vcm+vwalk} 300n {vcm+vwalk} 301n {vcm})
VINN inn 0 pwl(0 {vcm-vwalk} 300n {vcm-vwalk} 301n {vcm})
* The SNC capacitors float at the start; a set level keeps the operating point off the
* transient fallback
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran 1n 1500n
let vcm_out = (v(outp) + v(outn)) / 2
meas tran cm_start find vcm_out at=1254n
* The end is read at 494 ns of the cycle, before PH_A2 falls
meas tran cm_end find vcm_out at=1494n
let dvcm_mv = 1000 * (cm_end - cm_start)
print dvcm_mv
.endc
.end
