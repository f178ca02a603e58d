* transfer_check: pole from the decay of a held state and input gain from a single step
.param vdd={vdd} vcm={vdd/2} tp=500n tr=1n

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
* Four cycles of +80 mV walk the output up, five at zero let it decay, eight of -80 mV walk it
* down and five more let it decay; a last +80 mV cycle is the single step. Each value is set
* at 300 ns of the cycle before it is sampled.
VU ud 0 pwl(0 0 300n 0 301n 80m 2300n 80m 2301n 0 4800n 0 4801n -80m 8800n -80m 8801n 0
+ 11300n 0 11301n 80m)
EINP inp vcm ud 0 0.5
EINN inn vcm ud 0 -0.5
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
tran 1n 11995n 0 50n
let vo = v(outp) - v(outn)

* Outputs at 494 ns of a cycle, before PH_A2 falls. The decays of both signs are taken
* together, so that the offset drops out.
meas tran top_start find vo at=2494n
meas tran top_end find vo at=4994n
meas tran bottom_start find vo at=8994n
meas tran bottom_end find vo at=11494n
meas tran step find v(ud) at=11650n
meas tran step_end find vo at=11994n
let pole = ((top_end - bottom_end) / (top_start - bottom_start)) ^ 0.2
let leak_pct = 100 * (1 - pole)
let g = (step_end - pole * bottom_end) / step
print pole leak_pct g
.endc
.end
