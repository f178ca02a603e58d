* ratio: C_SNC/C_S and C_S/C_I against their drawn targets, from AC transcapacitances
.param vdd={vdd} vcm={vdd/2}
.param ps=0 pse=0 psnc=0 pa1=0 pa2=0 ainp=0 ainn=0 aoutp=0 aoutn=0 avcm=0

XDUT vdd vss inp inn vcm outp outn s se rst snc a1 a2 cha chb fia_integrator

* SUPPLIES, PORTS AND HELD PHASES
* Every port sits on a source at VCM, so each capacitor is reached through ports and switches
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 dc {vcm} ac {avcm}
VINP inp 0 dc {vcm} ac {ainp}
VINN inn 0 dc {vcm} ac {ainn}
VOUTP outp 0 dc {vcm} ac {aoutp}
VOUTN outn 0 dc {vcm} ac {aoutn}
VS s 0 {ps*vdd}
VSE se 0 {pse*vdd}
VRST rst 0 0
VSNC snc 0 {psnc*vdd}
VA1 a1 0 {pa1*vdd}
VA2 a2 0 {pa2*vdd}
VCHA cha 0 0
VCHB chb 0 0

.control
* 10 kHz keeps both the switch resistance and the leakage of the open switches out of the
* transcapacitances
let w = 2 * pi * 3e3
* Drawn unit counts of one half
let cs_units = <<cs_units>>
let snc_units = <<snc_units>>
let ci_units = <<ci_units>>

* C_S: bottom plate on INP through PH_S, top plate on VCM through PH_SE
alterparam ps=1
alterparam pse=1
alterparam ainp=1
reset
ac lin 1 3k 3k
let cs_p = imag(vcm#branch) / w
alterparam ainp=0
alterparam ainn=1
reset
ac lin 1 3k 3k
let cs_n = imag(vcm#branch) / w

* C_I: OUTP against the summing node, held on VCM through PH_SE
alterparam ps=0
alterparam ainn=0
alterparam aoutp=1
reset
ac lin 1 3k 3k
let ci_p = imag(vcm#branch) / w
alterparam aoutp=0
alterparam aoutn=1
reset
ac lin 1 3k 3k
let ci_n = imag(vcm#branch) / w

* C_S and C_SNC: PH_A1, PH_SNC and PH_A2 join the summing node, C_SNC, both plates of C_CLS and
* the FIA output to OUTP, while the bottom plates of C_S and C_SNC stay on VCM
alterparam pse=0
alterparam pa1=1
alterparam psnc=1
alterparam pa2=1
alterparam aoutn=0
alterparam avcm=1
reset
ac lin 1 3k 3k
let snc_p = imag(voutp#branch) / w - ac1.cs_p
let snc_n = imag(voutn#branch) / w - ac2.cs_n

* Each half is printed, and each is judged
let snc_p_pct = 100 * ((snc_p / ac1.cs_p) / (snc_units / cs_units) - 1)
let snc_n_pct = 100 * ((snc_n / ac2.cs_n) / (snc_units / cs_units) - 1)
let gain_p_pct = 100 * ((ac1.cs_p / ac3.ci_p) / (cs_units / ci_units) - 1)
let gain_n_pct = 100 * ((ac2.cs_n / ac4.ci_n) / (cs_units / ci_units) - 1)
print ac1.cs_p ac2.cs_n ac3.ci_p ac4.ci_n snc_p snc_n
echo "snc_error_pct = $&snc_p_pct"
echo "snc_error_pct = $&snc_n_pct"
echo "gain_error_pct = $&gain_p_pct"
echo "gain_error_pct = $&gain_n_pct"
.endc
.end
