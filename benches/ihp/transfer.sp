* transfer: closed-loop integrator over 22 cycles, output at the end of each PH_A2 against the input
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
* A differential ramp of 40 and 80 mV a cycle walks the output up to +0.2 V, down to -0.2 V
* and back. Each value is set at 300 ns of the cycle before it is sampled.
VU ud 0 pwl(0 0 300n 0 301n 40m 800n 40m 801n 80m 2800n 80m 2801n 40m 3300n 40m 3301n -80m
+ 8300n -80m 8301n 40m 8800n 40m 8801n 80m)
EINP inp vcm ud 0 0.5
EINN inn vcm ud 0 -0.5
* The SNC capacitors float at the start, and a set level keeps ngspice off its transient
* fallback for the operating point
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
set numdgt=12
tran 1n 11495n 0 50n
let vo = v(outp) - v(outn)

* The output is read at 494 ns of each cycle, before PH_A2 falls, and the input at 150 ns,
* before the sampling instant
echo "* transfer: cycle, input and output" > transfer.txt
let cycle = 0
while cycle <= 22
  let t_in = cycle * 500n + 150n
  let t_out = cycle * 500n + 494n
  meas tran u find v(ud) at=$&t_in
  meas tran y find vo at=$&t_out
  print cycle u y >> transfer.txt
  let cycle = cycle + 1
end

* Held output across the PH_A2 falling edge, at the top and at the bottom of the walk
meas tran top_before find vo at=3494n
meas tran top_after find vo at=3499n
meas tran bottom_before find vo at=8494n
meas tran bottom_after find vo at=8499n
let edge_top_mv = 1000 * (top_after - top_before)
let edge_bottom_mv = 1000 * (bottom_after - bottom_before)
print edge_top_mv edge_bottom_mv
.endc
.end
