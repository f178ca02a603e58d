* caps_ratio: C_SNC/C_S and C_S/C_I of the capacitor array against their drawn targets
.param vdd={vdd} vcm={vdd/2}
.param asbp=0 asbn=0 aoutp=0 aoutn=0 avcm=0

XDUT vss vcm xp xn sbp sbn outp outn sncp sncn cltp cltn clbp clbn fia_caps

* PLATE PORTS
* Every plate sits on a source at VCM; one of them at a time carries the AC drive
VSS vss 0 0
VCM vcm 0 dc {vcm} ac {avcm}
VXP xp 0 {vcm}
VXN xn 0 {vcm}
VSBP sbp 0 dc {vcm} ac {asbp}
VSBN sbn 0 dc {vcm} ac {asbn}
VOUTP outp 0 dc {vcm} ac {aoutp}
VOUTN outn 0 dc {vcm} ac {aoutn}
VSNCP sncp 0 {vcm}
VSNCN sncn 0 {vcm}
VCLTP cltp 0 {vcm}
VCLTN cltn 0 {vcm}
VCLBP clbp 0 {vcm}
VCLBN clbn 0 {vcm}

.control
let w = 2 * pi * 3e3
* Drawn unit counts of one half
let cs_units = <<cs_units>>
let snc_units = <<snc_units>>
let ci_units = <<ci_units>>

* C_S: bottom plate driven, current into the summing node
alterparam asbp=1
reset
ac lin 1 3k 3k
let cs_p = imag(vxp#branch) / w
alterparam asbp=0
alterparam asbn=1
reset
ac lin 1 3k 3k
let cs_n = imag(vxn#branch) / w

* C_I: output plate driven
alterparam asbn=0
alterparam aoutp=1
reset
ac lin 1 3k 3k
let ci_p = imag(vxp#branch) / w
alterparam aoutp=0
alterparam aoutn=1
reset
ac lin 1 3k 3k
let ci_n = imag(vxn#branch) / w

* C_SNC: VCM driven, current into each SNC plate
alterparam aoutn=0
alterparam avcm=1
reset
ac lin 1 3k 3k
let snc_p = imag(vsncp#branch) / w
let snc_n = imag(vsncn#branch) / w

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
