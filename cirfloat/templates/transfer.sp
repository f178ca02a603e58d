* transfer: closed-loop integrator over <<last_cycle>> cycles, output at the end of each PH_A2 against the input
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
* A differential ramp of <<100 * output_range_v / ideal_gain>> and <<200 * output_range_v / ideal_gain>> mV a cycle walks the output up to +<<output_range_v>> V, down to -<<output_range_v>> V
* and back. Each value is set at <<s_stop + 55 * scale>> ns of the cycle before it is sampled. The pwl repeats every
* 21 cycles from the end of its second step. The number of passes (<<walk_passes>>) is sized from the predicted leak so
* that a loop of up to <<round(walk_ceiling_db)>> dB is resolved within half the fit's 0.5 dB gate.
VU ud 0 pwl(0 0 <<s_stop + 55 * scale>>n 0 <<s_stop + 56 * scale>>n <<100 * output_range_v / ideal_gain>>m <<tp + s_stop + 55 * scale>>n <<100 * output_range_v / ideal_gain>>m <<tp + s_stop + 56 * scale>>n <<200 * output_range_v / ideal_gain>>m <<5 * tp + s_stop + 55 * scale>>n <<200 * output_range_v / ideal_gain>>m <<5 * tp + s_stop + 56 * scale>>n <<100 * output_range_v / ideal_gain>>m <<6 * tp + s_stop + 55 * scale>>n <<100 * output_range_v / ideal_gain>>m <<6 * tp + s_stop + 56 * scale>>n -<<200 * output_range_v / ideal_gain>>m
+ <<16 * tp + s_stop + 55 * scale>>n -<<200 * output_range_v / ideal_gain>>m <<16 * tp + s_stop + 56 * scale>>n <<100 * output_range_v / ideal_gain>>m <<17 * tp + s_stop + 55 * scale>>n <<100 * output_range_v / ideal_gain>>m <<17 * tp + s_stop + 56 * scale>>n <<200 * output_range_v / ideal_gain>>m
+ <<22 * tp + s_stop + 56 * scale>>n <<200 * output_range_v / ideal_gain>>m) r=<<tp + s_stop + 56 * scale>>n
EINP inp vcm ud 0 0.5
EINN inn vcm ud 0 -0.5
* The SNC capacitors float at the start, and a set level keeps ngspice off its transient
* fallback for the operating point
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sncp)={vcm} v(xdut.sncn)={vcm}

.options reltol=1e-4
.control
set numdgt=12
tran <<scale>>n <<last_cycle * tp + a2_stop>>n 0 <<50 * scale>>n
let vo = v(outp) - v(outn)

* The output is read at <<a2_stop - scale>> ns of each cycle, before PH_A2 falls, and the input at <<se_stop - 10 * scale>> ns,
* before the sampling instant
echo "* transfer: cycle, input and output" > transfer.txt
echo "ideal = <<ideal_gain>>" >> transfer.txt
let cycle = 0
while cycle <= <<last_cycle>>
  let t_in = cycle * <<tp>>n + <<se_stop - 10 * scale>>n
  let t_out = cycle * <<tp>>n + <<a2_stop - scale>>n
  meas tran u find v(ud) at=$&t_in
  meas tran y find vo at=$&t_out
  print cycle u y >> transfer.txt
  let cycle = cycle + 1
end

* Held output across the PH_A2 falling edge, at the top and at the bottom of the walk
meas tran top_before find vo at=<<6 * tp + a2_stop - scale>>n
meas tran top_after find vo at=<<6 * tp + a2_stop + 4 * scale>>n
meas tran bottom_before find vo at=<<16 * tp + a2_stop - scale>>n
meas tran bottom_after find vo at=<<16 * tp + a2_stop + 4 * scale>>n
let edge_top_mv = 1000 * (top_after - top_before)
let edge_bottom_mv = 1000 * (bottom_after - bottom_before)
print edge_top_mv edge_bottom_mv
.endc
.end
