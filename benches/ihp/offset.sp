* offset: input-referred offset from the drift at zero input, PH_SNC low in cycles 1 to 3 and running in 4 and 5
.param vdd={vdd} vcm={vdd/2} tp=500n tr=1n ts=0.5n dvin=10m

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
VSNC snc 0 pulse(0 {vdd} {3*tp+165n} {tr} {tr} {247n-165n-tr} {tp})
VA1 a1 0 pulse(0 {vdd} 255n {tr} {tr} {370n-255n-tr} {tp})
VA2 a2 0 pulse(0 {vdd} 375n {tr} {tr} {495n-375n-tr} {tp})
VCHA cha 0 pwl(0 {vdd} 160n {vdd} 161n 0 250n 0 251n {vdd} 370n {vdd} 371n 0 499n 0 500n {vdd}) r=0
VCHB chb 0 pulse({vdd} 0 250n {tr} {tr} {375n-250n-tr} {tp})

* INPUT
* Zero in cycles 1, 2 and 4; a known step of dvin in cycles 3 and 5
VINP inp 0 pwl(0 {vcm} 800n {vcm} 801n {vcm+dvin/2} 1300n {vcm+dvin/2} 1301n {vcm}
+ 1800n {vcm} 1801n {vcm+dvin/2})
VINN inn 0 pwl(0 {vcm} 800n {vcm} 801n {vcm-dvin/2} 1300n {vcm-dvin/2} 1301n {vcm}
+ 1800n {vcm} 1801n {vcm-dvin/2})

* OPERATING POINT
* The SNC capacitors float at the start, with PH_SNC and PH_A1 low. Starting them at vcm lets
* the operating point converge directly, without the transient fallback.
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
* A 50 ns step limit lets the error control put the time points on the clock edges. The run
* ends after the last reading, before the last PH_A2 edge.
tran 1n 2495n 0 50n
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran step find vin at=1200n
meas tran step_snc find vin at=2200n
* Readings at 494 ns of each cycle, before PH_A2 falls
meas tran o1 find vo at=494n
meas tran o2 find vo at=994n
meas tran o3 find vo at=1494n
meas tran o4 find vo at=1994n
meas tran o5 find vo at=2494n
let drift = o2 - o1
let gain = (o3 - o2 - drift) / step
let drift_snc = o4 - o3
let gain_snc = (o5 - o4 - drift_snc) / step_snc
let vos_mv = 1000 * drift / gain
let vos_snc_mv = 1000 * drift_snc / gain_snc
print gain gain_snc vos_mv vos_snc_mv
.endc
.end
