* fia_caps, extracted by Magic
.subckt fia_caps VSS VCM XP XN SBP SBN OUTP OUTN SNCP SNCN CLTP CLTN CLBP CLBN
X0 CLTN CLBN cap_cmim l=5.72u w=5.72u
X1 XN OUTN cap_cmim l=5.72u w=5.72u
X2 VSS VSS cap_cmim l=5.72u w=5.72u
X3 CLTN CLBN cap_cmim l=5.72u w=5.72u
X4 XP SBP cap_cmim l=5.72u w=5.72u
X5 XP SBP cap_cmim l=5.72u w=5.72u
X6 XN OUTN cap_cmim l=5.72u w=5.72u
X7 XP OUTP cap_cmim l=5.72u w=5.72u
X8 XP OUTP cap_cmim l=5.72u w=5.72u
X9 XN SBN cap_cmim l=5.72u w=5.72u
X10 XP SBP cap_cmim l=5.72u w=5.72u
X11 XP OUTP cap_cmim l=5.72u w=5.72u
X12 CLTP CLBP cap_cmim l=5.72u w=5.72u
X13 CLTP CLBP cap_cmim l=5.72u w=5.72u
X14 XP OUTP cap_cmim l=5.72u w=5.72u
X15 XN SBN cap_cmim l=5.72u w=5.72u
X16 XP SBP cap_cmim l=5.72u w=5.72u
X17 XN SBN cap_cmim l=5.72u w=5.72u
X18 VSS VSS cap_cmim l=5.72u w=5.72u
X19 XN SBN cap_cmim l=5.72u w=5.72u
X20 VSS VSS cap_cmim l=5.72u w=5.72u
X21 CLTN CLBN cap_cmim l=5.72u w=5.72u
X22 VSS VSS cap_cmim l=5.72u w=5.72u
X23 VSS VSS cap_cmim l=5.72u w=5.72u
X24 CLTP CLBP cap_cmim l=5.72u w=5.72u
X25 VSS VSS cap_cmim l=5.72u w=5.72u
X26 CLTP CLBP cap_cmim l=5.72u w=5.72u
X27 CLTN CLBN cap_cmim l=5.72u w=5.72u
X28 XP OUTP cap_cmim l=5.72u w=5.72u
X29 VSS VSS cap_cmim l=5.72u w=5.72u
X30 XN OUTN cap_cmim l=5.72u w=5.72u
X31 VSS VSS cap_cmim l=5.72u w=5.72u
X32 XP SBP cap_cmim l=5.72u w=5.72u
X33 XP OUTP cap_cmim l=5.72u w=5.72u
X34 XN OUTN cap_cmim l=5.72u w=5.72u
X35 VSS VSS cap_cmim l=5.72u w=5.72u
X36 VSS VSS cap_cmim l=5.72u w=5.72u
X37 XN OUTN cap_cmim l=5.72u w=5.72u
X38 XP OUTP cap_cmim l=5.72u w=5.72u
X39 XN OUTN cap_cmim l=5.72u w=5.72u
X40 XN OUTN cap_cmim l=5.72u w=5.72u
X41 CLTN CLBN cap_cmim l=5.72u w=5.72u
X42 VSS VSS cap_cmim l=5.72u w=5.72u
X43 XN OUTN cap_cmim l=5.72u w=5.72u
X44 XN OUTN cap_cmim l=5.72u w=5.72u
X45 XN OUTN cap_cmim l=5.72u w=5.72u
X46 XP OUTP cap_cmim l=5.72u w=5.72u
X47 XN OUTN cap_cmim l=5.72u w=5.72u
X48 XP SBP cap_cmim l=5.72u w=5.72u
X49 VSS VSS cap_cmim l=5.72u w=5.72u
X50 CLTP CLBP cap_cmim l=5.72u w=5.72u
X51 XN OUTN cap_cmim l=5.72u w=5.72u
X52 VSS VSS cap_cmim l=5.72u w=5.72u
X53 XN OUTN cap_cmim l=5.72u w=5.72u
X54 CLTP CLBP cap_cmim l=5.72u w=5.72u
X55 XN OUTN cap_cmim l=5.72u w=5.72u
X56 VSS VSS cap_cmim l=5.72u w=5.72u
X57 XP OUTP cap_cmim l=5.72u w=5.72u
X58 VSS VSS cap_cmim l=5.72u w=5.72u
X59 CLTP CLBP cap_cmim l=5.72u w=5.72u
X60 VSS VSS cap_cmim l=5.72u w=5.72u
X61 XN OUTN cap_cmim l=5.72u w=5.72u
X62 VSS VSS cap_cmim l=5.72u w=5.72u
X63 VSS VSS cap_cmim l=5.72u w=5.72u
X64 XN SBN cap_cmim l=5.72u w=5.72u
X65 XP OUTP cap_cmim l=5.72u w=5.72u
X66 VSS VSS cap_cmim l=5.72u w=5.72u
X67 XN OUTN cap_cmim l=5.72u w=5.72u
X68 XN SBN cap_cmim l=5.72u w=5.72u
X69 XN OUTN cap_cmim l=5.72u w=5.72u
X70 XP OUTP cap_cmim l=5.72u w=5.72u
X71 CLTP CLBP cap_cmim l=5.72u w=5.72u
X72 VSS VSS cap_cmim l=5.72u w=5.72u
X73 XP OUTP cap_cmim l=5.72u w=5.72u
X74 VSS VSS cap_cmim l=5.72u w=5.72u
X75 XN OUTN cap_cmim l=5.72u w=5.72u
X76 XN OUTN cap_cmim l=5.72u w=5.72u
X77 VSS VSS cap_cmim l=5.72u w=5.72u
X78 XP OUTP cap_cmim l=5.72u w=5.72u
X79 VSS VSS cap_cmim l=5.72u w=5.72u
X80 VSS VSS cap_cmim l=5.72u w=5.72u
X81 XN SBN cap_cmim l=5.72u w=5.72u
X82 XN OUTN cap_cmim l=5.72u w=5.72u
X83 XP SBP cap_cmim l=5.72u w=5.72u
X84 XP OUTP cap_cmim l=5.72u w=5.72u
X85 XP OUTP cap_cmim l=5.72u w=5.72u
X86 XP SBP cap_cmim l=5.72u w=5.72u
X87 XN OUTN cap_cmim l=5.72u w=5.72u
X88 XN OUTN cap_cmim l=5.72u w=5.72u
X89 XN SBN cap_cmim l=5.72u w=5.72u
X90 CLTN CLBN cap_cmim l=5.72u w=5.72u
X91 VSS VSS cap_cmim l=5.72u w=5.72u
X92 CLTP CLBP cap_cmim l=5.72u w=5.72u
X93 CLTN CLBN cap_cmim l=5.72u w=5.72u
X94 VSS VSS cap_cmim l=5.72u w=5.72u
X95 XP SBP cap_cmim l=5.72u w=5.72u
X96 VSS VSS cap_cmim l=5.72u w=5.72u
X97 XP OUTP cap_cmim l=5.72u w=5.72u
X98 XP OUTP cap_cmim l=5.72u w=5.72u
X99 XP OUTP cap_cmim l=5.72u w=5.72u
X100 XN OUTN cap_cmim l=5.72u w=5.72u
X101 VSS VSS cap_cmim l=5.72u w=5.72u
X102 XP OUTP cap_cmim l=5.72u w=5.72u
X103 CLTN CLBN cap_cmim l=5.72u w=5.72u
X104 XP OUTP cap_cmim l=5.72u w=5.72u
X105 CLTN CLBN cap_cmim l=5.72u w=5.72u
X106 XP SBP cap_cmim l=5.72u w=5.72u
X107 XN SBN cap_cmim l=5.72u w=5.72u
X108 XP OUTP cap_cmim l=5.72u w=5.72u
X109 XN OUTN cap_cmim l=5.72u w=5.72u
X110 CLTN CLBN cap_cmim l=5.72u w=5.72u
X111 XN OUTN cap_cmim l=5.72u w=5.72u
X112 XP OUTP cap_cmim l=5.72u w=5.72u
X113 VSS VSS cap_cmim l=5.72u w=5.72u
X114 VSS VSS cap_cmim l=5.72u w=5.72u
X115 XP SBP cap_cmim l=5.72u w=5.72u
X116 XN OUTN cap_cmim l=5.72u w=5.72u
X117 XP OUTP cap_cmim l=5.72u w=5.72u
X118 XP SBP cap_cmim l=5.72u w=5.72u
X119 XP SBP cap_cmim l=5.72u w=5.72u
X120 XP SBP cap_cmim l=5.72u w=5.72u
X121 XN SBN cap_cmim l=5.72u w=5.72u
X122 CLTP CLBP cap_cmim l=5.72u w=5.72u
X123 VSS VSS cap_cmim l=5.72u w=5.72u
X124 CLTN CLBN cap_cmim l=5.72u w=5.72u
X125 XP OUTP cap_cmim l=5.72u w=5.72u
X126 XP OUTP cap_cmim l=5.72u w=5.72u
X127 SNCP VCM cap_cmim l=5.72u w=5.72u
X128 VSS VSS cap_cmim l=5.72u w=5.72u
X129 XN SBN cap_cmim l=5.72u w=5.72u
X130 XP SBP cap_cmim l=5.72u w=5.72u
X131 VSS VSS cap_cmim l=5.72u w=5.72u
X132 XN OUTN cap_cmim l=5.72u w=5.72u
X133 XN OUTN cap_cmim l=5.72u w=5.72u
X134 XN OUTN cap_cmim l=5.72u w=5.72u
X135 XP OUTP cap_cmim l=5.72u w=5.72u
X136 XP OUTP cap_cmim l=5.72u w=5.72u
X137 CLTP CLBP cap_cmim l=5.72u w=5.72u
X138 CLTP CLBP cap_cmim l=5.72u w=5.72u
X139 VSS VSS cap_cmim l=5.72u w=5.72u
X140 VSS VSS cap_cmim l=5.72u w=5.72u
X141 VSS VSS cap_cmim l=5.72u w=5.72u
X142 XP SBP cap_cmim l=5.72u w=5.72u
X143 SNCN VCM cap_cmim l=5.72u w=5.72u
X144 XP OUTP cap_cmim l=5.72u w=5.72u
X145 XN OUTN cap_cmim l=5.72u w=5.72u
X146 VSS VSS cap_cmim l=5.72u w=5.72u
X147 XN OUTN cap_cmim l=5.72u w=5.72u
X148 XP SBP cap_cmim l=5.72u w=5.72u
X149 XN SBN cap_cmim l=5.72u w=5.72u
X150 VSS VSS cap_cmim l=5.72u w=5.72u
X151 XN SBN cap_cmim l=5.72u w=5.72u
X152 XP OUTP cap_cmim l=5.72u w=5.72u
X153 XP OUTP cap_cmim l=5.72u w=5.72u
X154 XN SBN cap_cmim l=5.72u w=5.72u
X155 XP OUTP cap_cmim l=5.72u w=5.72u
X156 XP OUTP cap_cmim l=5.72u w=5.72u
X157 XN OUTN cap_cmim l=5.72u w=5.72u
X158 VSS VSS cap_cmim l=5.72u w=5.72u
X159 XN OUTN cap_cmim l=5.72u w=5.72u
X160 VSS VSS cap_cmim l=5.72u w=5.72u
X161 XP OUTP cap_cmim l=5.72u w=5.72u
X162 XP OUTP cap_cmim l=5.72u w=5.72u
X163 VSS VSS cap_cmim l=5.72u w=5.72u
X164 CLTP CLBP cap_cmim l=5.72u w=5.72u
X165 CLTP CLBP cap_cmim l=5.72u w=5.72u
X166 XN SBN cap_cmim l=5.72u w=5.72u
X167 XN OUTN cap_cmim l=5.72u w=5.72u
X168 CLTN CLBN cap_cmim l=5.72u w=5.72u
X169 CLTN CLBN cap_cmim l=5.72u w=5.72u
X170 VSS VSS cap_cmim l=5.72u w=5.72u
X171 VSS VSS cap_cmim l=5.72u w=5.72u
X172 CLTN CLBN cap_cmim l=5.72u w=5.72u
X173 VSS VSS cap_cmim l=5.72u w=5.72u
X174 XN SBN cap_cmim l=5.72u w=5.72u
X175 VSS VSS cap_cmim l=5.72u w=5.72u
X176 XP SBP cap_cmim l=5.72u w=5.72u
X177 XN OUTN cap_cmim l=5.72u w=5.72u
X178 VSS VSS cap_cmim l=5.72u w=5.72u
X179 XN OUTN cap_cmim l=5.72u w=5.72u
X180 XN SBN cap_cmim l=5.72u w=5.72u
X181 XP SBP cap_cmim l=5.72u w=5.72u
X182 CLTN CLBN cap_cmim l=5.72u w=5.72u
X183 CLTP CLBP cap_cmim l=5.72u w=5.72u
X184 XN SBN cap_cmim l=5.72u w=5.72u
X185 XP OUTP cap_cmim l=5.72u w=5.72u
X186 VSS VSS cap_cmim l=5.72u w=5.72u
X187 VSS VSS cap_cmim l=5.72u w=5.72u
X188 XN OUTN cap_cmim l=5.72u w=5.72u
X189 CLTN CLBN cap_cmim l=5.72u w=5.72u
X190 VSS VSS cap_cmim l=5.72u w=5.72u
X191 VSS VSS cap_cmim l=5.72u w=5.72u
X192 XN OUTN cap_cmim l=5.72u w=5.72u
X193 XP OUTP cap_cmim l=5.72u w=5.72u
X194 VSS VSS cap_cmim l=5.72u w=5.72u
X195 XP OUTP cap_cmim l=5.72u w=5.72u
X196 XP OUTP cap_cmim l=5.72u w=5.72u
X197 VSS VSS cap_cmim l=5.72u w=5.72u
X198 XN SBN cap_cmim l=5.72u w=5.72u
X199 XP SBP cap_cmim l=5.72u w=5.72u
X200 XP OUTP cap_cmim l=5.72u w=5.72u
X201 XN OUTN cap_cmim l=5.72u w=5.72u
X202 VSS VSS cap_cmim l=5.72u w=5.72u
X203 XP OUTP cap_cmim l=5.72u w=5.72u
X204 XN OUTN cap_cmim l=5.72u w=5.72u
X205 CLTP CLBP cap_cmim l=5.72u w=5.72u
X206 XN SBN cap_cmim l=5.72u w=5.72u
X207 VSS VSS cap_cmim l=5.72u w=5.72u
Cw0 CLBN CLBP 1.50927e-14
Cw1 CLBN CLTN 7.32179e-15
Cw2 CLBN CLTP 2.3813e-16
Cw3 CLBN OUTN 2.66361e-14
Cw4 CLBN OUTP 2.4442e-14
Cw5 CLBN SBN 1.1739e-13
Cw6 CLBN SBP 1.095e-14
Cw7 CLBN SNCN 8.25e-17
Cw8 CLBN SNCP 2.82e-18
Cw9 CLBN VCM 4.60609e-15
Cw10 CLBN VSS 3.07211e-14
Cw11 CLBN XN 9.6806e-16
Cw12 CLBN XP 1.93602e-15
Cw13 CLBP CLTN 2.3813e-16
Cw14 CLBP CLTP 7.32179e-15
Cw15 CLBP OUTN 2.4442e-14
Cw16 CLBP OUTP 2.66361e-14
Cw17 CLBP SBN 1.095e-14
Cw18 CLBP SBP 1.1739e-13
Cw19 CLBP SNCN 2.82e-18
Cw20 CLBP SNCP 8.25e-17
Cw21 CLBP VCM 4.60609e-15
Cw22 CLBP VSS 3.07211e-14
Cw23 CLBP XN 1.93602e-15
Cw24 CLBP XP 9.6806e-16
Cw25 CLTN CLTP 1.91569e-15
Cw26 CLTN OUTN 1.04557e-14
Cw27 CLTN OUTP 6.8653e-16
Cw28 CLTN SBN 2.8896e-16
Cw29 CLTN SBP 2.3971e-16
Cw30 CLTN SNCN 8.04889e-15
Cw31 CLTN SNCP 5.146e-17
Cw32 CLTN VCM 4.6426e-16
Cw33 CLTN VSS 1.78611e-14
Cw34 CLTN XN 4.06635e-14
Cw35 CLTN XP 9.40208e-15
Cw36 CLTP OUTN 6.8653e-16
Cw37 CLTP OUTP 1.04557e-14
Cw38 CLTP SBN 2.3971e-16
Cw39 CLTP SBP 2.8896e-16
Cw40 CLTP SNCN 5.146e-17
Cw41 CLTP SNCP 8.04889e-15
Cw42 CLTP VCM 4.6426e-16
Cw43 CLTP VSS 1.78611e-14
Cw44 CLTP XN 9.40208e-15
Cw45 CLTP XP 4.06635e-14
Cw46 OUTN OUTP 1.1305e-13
Cw47 OUTN SBN 1.0138e-13
Cw48 OUTN SBP 2.62428e-14
Cw49 OUTN SNCN 2.1256e-16
Cw50 OUTN SNCP 4.298e-17
Cw51 OUTN VCM 9.668e-17
Cw52 OUTN VSS 6.15905e-14
Cw53 OUTN XN 1.89876e-14
Cw54 OUTN XP 3.3133e-15
Cw55 OUTP SBN 2.62428e-14
Cw56 OUTP SBP 1.0138e-13
Cw57 OUTP SNCN 4.298e-17
Cw58 OUTP SNCP 2.1256e-16
Cw59 OUTP VCM 9.668e-17
Cw60 OUTP VSS 6.15905e-14
Cw61 OUTP XN 3.3133e-15
Cw62 OUTP XP 1.89876e-14
Cw63 SBN SBP 2.95164e-14
Cw64 SBN SNCN 1.9799e-16
Cw65 SBN SNCP 7.724e-17
Cw66 SBN VCM 3.32345e-15
Cw67 SBN VSS 2.86134e-14
Cw68 SBN XN 9.62716e-15
Cw69 SBN XP 1.96129e-15
Cw70 SBP SNCN 7.724e-17
Cw71 SBP SNCP 1.9799e-16
Cw72 SBP VCM 3.32345e-15
Cw73 SBP VSS 2.86134e-14
Cw74 SBP XN 1.96129e-15
Cw75 SBP XP 9.62716e-15
Cw76 SNCN SNCP 4.9973e-16
Cw77 SNCN VCM 4.2794e-16
Cw78 SNCN VSS 1.18057e-14
Cw79 SNCN XN 4.17034e-15
Cw80 SNCN XP 1.77091e-15
Cw81 SNCP VCM 4.2794e-16
Cw82 SNCP VSS 1.18057e-14
Cw83 SNCP XN 1.77091e-15
Cw84 SNCP XP 4.17034e-15
Cw85 VCM VSS 5.82554e-15
Cw86 VCM XN 1.4757e-16
Cw87 VCM XP 1.4757e-16
Cw88 VSS XN 6.20562e-14
Cw89 VSS XP 6.20562e-14
Cw90 XN XP 5.28908e-14
.ends fia_caps
