# Capacitor array on IHP SG13G2

The capacitor array `fia_caps` holds every unit capacitor of the first integrator: C_S, C_SNC, C_CLS and C_I of both halves, each a cap_cmim of 5.72 µm square (49.99 fF) from the SG13_dev PCell. The unit counts come from the engine's sheet (20, 2, 16 and 40 per half). The array is its own cell so that it is signed off alone before the integrator places it as a subcell, and its ports are the integrator's plate nets. The Design is `fia_caps` in `cirfloat/cells.py`, the generator is `cirfloat/layout/caps.py`, and the schematic `cells/ihp/fia_caps.spice` holds the 156 active units only, because LVS drops the shorted dummies.

## Ports

| port | plate | capacitors |
|---|---|---|
| XP, XN | top | C_S and C_I (the summing node) |
| SBP, SBN | bottom | C_S |
| OUTP, OUTN | bottom | C_I |
| SNCP, SNCN | top | C_SNC |
| VCM | bottom | C_SNC of both halves |
| CLTP, CLTN | top | C_CLS |
| CLBP, CLBN | bottom | C_CLS |
| VSS | | guard ring and dummies |

Every port is labelled on Metal3 near a side of the array, the P half on the left and the N half on the right.

## Placement

The active units fill 12 columns by 13 rows at a pitch of 7.16 µm, which is the unit plus twice the 0.6 µm Metal5 enclosure of the MIM (MIM.c) and 0.24 µm between the plates. Neighbouring plates are 6.92 µm wide and face each other over at least as much, so they need the wide-line space of M5.e and not the 0.21 µm of M5.b. The N half is the image of the P half through the centre of the array, so the two halves see every linear gradient alike. `plan()` in the generator chooses the arrangement. The middle row (row 6, columns 0 to 11) reads as below, with the P half in upper case and the N half in lower case (L for C_CLS, N for C_SNC):

```
L L L L N N n n l l l l
```

- Each column holds an upper and a lower segment of six units on either side of the middle row. The P half owns two of the four segments of every column pair, either both upper, both lower or one whole column. With segments of six, 156 units fit only this grid.
- The summing nodes fill five column pairs. Because that is an odd number, the pairs can't simply alternate between upper and lower, and `plan()` searches the few arrangements in which XP and XN centre exactly and C_CLS comes nearest the centre. Ties go first to the arrangement in which C_S takes its share of the units bridged on TopMetal1 in the C_SNC column, which carry no strap and so less wiring coupling, and then to the one whose C_S spread about the centre is nearest that of the whole summing node.
- Within the XP segments, C_S takes one mirrored pair of units in every row of both bands except rows 2 and 10, so C_S and C_I both centre exactly.
- C_CLS of each half takes four units of the middle row, one upper segment (column 9) and one lower segment (column 4). Its centroid lies a quarter of a pitch from the centre.
- The two C_SNC units of each half sit side by side at the centre of the middle row, one pitch from the centre. This is exactly the layout check's limit of one step, and two units per half can't sit closer while the N half is the image of the P half.
- A full ring of dummy units surrounds the array (54 units, 14 by 15 and 210 MIM units in all) with both plates on VSS, and a ptap guard ring surrounds the whole cell.

With one C_SNC unit per half, `plan()` gives the arrangement of commit aa49f07, which was drawn at a pitch of 7.13 µm. That array has 14 columns by 11 rows with segments of five, C_CLS in one whole column and six middle-row units (0.06 of a pitch off the centre), and C_SNC half a pitch off. `tests/test_caps.py` checks the plans for one and two units.

## Wiring

Each unit reaches its top plate through a TopVia2 onto a 2 µm TopMetal2 strap that runs along its column segment and leaves the array over the dummy row. C_CLS of the middle row leaves sideways on TopMetal2. The two C_SNC units of a half are joined on TopMetal2 along the middle row, and their strap leaves through column 5 upwards for SNCP and through column 6 downwards for SNCN. The XP segment above C_SNC in column 5 joins the neighbouring XP segment of column 6 on TopMetal1, so the C_SNC strap has the column to itself. SNCP leaves above the array and SNCN below, so the two never share a bus. Beyond the dummy ring each strap drops through a TopMetal1 pad, TopVia1 and a Metal5 island to a Metal4 line and on to a Metal3 bus.

Each bottom plate goes down through a Via4 in its Metal5 margin to a Metal4 stub and a Metal3 track of its net, one track per net and row. In the middle row the VCM track lies between the tracks of the P and N halves. The buses of the straps run on Metal3 under the dummy rows, and tracks and buses meet on Metal2 spines under the dummy columns. The track slots are ordered so that no track runs beside the other plate of its own capacitor, and the spines so that no track crosses the spine of its other plate. Each dummy ties its plates through a TopVia1 on a Metal5 tongue beyond its plate and goes down to VSS, the side dummies to a Metal4 spine beside the column and the upper and lower dummies to a VSS bus.

## Coupling report

The generator writes `build/gds/ihp/fia_caps.coupling.md` beside the GDS. It computes the coupling between the two plate nets of each capacitor from the drawn shapes and the nominal coefficients of Magic's extraction file for the kit: area overlap less what the layers between cover, sidewall between facing edges within 2 µm, and fringe over 1 µm beyond each edge. What one unit gives between its own plates when drawn alone is taken off once per unit, so the report holds the wiring.

| plates | units | model (fF) | model, 1 C_SNC unit (fF) | Magic, 1 C_SNC unit, aa49f07 (fF) | limit (fF) |
|---|---|---|---|---|---|
| XP to OUTP | 40 | 4.21 | 4.14 | 5.67 | 2 |
| XP to SBP | 20 | 1.94 | 2.15 | 2.97 | 2 |
| SNCP to VCM | 2 | 0.287 | 0.169 | 0.095 | 0.1 |
| CLTP to CLBP | 16 | 1.80 | 1.79 | 1.99 | none |

The first model column is the report of the array as it is drawn now. The other two columns are of the array with one C_SNC unit. The model column draws it at today's 7.16 µm pitch, and the Magic column is the plate-to-plate capacitance of signoff's extraction of commit aa49f07, drawn at 7.13 µm, less 0.333 fF per unit, which Magic gives for one unit drawn alone (`tests/cases/coupling/`). The model lies within 0.72 to 1.78 of Magic across that difference of pitch, and `tests/test_caps.py` holds that ratio between 0.5 and 2. Neither the two-unit array nor the one-unit array at 7.16 µm has been set against Magic. The N half reads the same.

With two C_SNC units the model puts XP to OUTP over its 2 fF limit and C_SNC over its 0.1 fF, while XP to SBP comes under its limit at 1.94 fF. C_SNC gives 0.143 fF per unit, against 0.169 fF for the single unit, but the limit holds for the whole capacitor, so it was over before and is further over now. `tests/test_caps.py` keeps the misses of the two-unit drawing as a strict expected failure, which fails the test once the drawing meets every limit.

On the one-unit array both measures put the summing-node pairs over their 2 fF limit. Every strap must cross the exposed Metal5 margin of the units that it connects. One crossing of a 2 µm TopMetal2 strap gives about 0.05 fF by the kit's coefficients, so 40 units of C_I cannot stay under 2 fF with any strap, and the array gives about 0.10 fF per unit. The coupling is spread over every unit in proportion, so the ratios move little (see Results). The attempts, all on the one-unit array at the 7.13 µm pitch, were:

1. TopMetal1 straps through dummies tied to the strap's net: 23 fF between XP and OUTP by the area and sidewall model, mostly the Metal5 sidewall of the XP dummies beside C_I units.
2. TopMetal2 straps with VSS dummies: 3.9 fF by the same model, mostly spines of the two plates side by side.
3. Spines and tracks ordered so that no line runs beside its other plate: 0.83 fF by area and sidewall, and 4.01 fF once fringe is counted.
4. The buses moved under the dummy rows and the spines under the dummy columns, which saves 1940 µm²: 4.06 fF, once the spine of XP lies outside the spines that the tracks of OUTP and SBP come from (4.44 fF before). This is the wiring of the array now.

## Results

From `signoff run signoff/fia_ihp.toml` (signoff 1.6c) on commit 90c90db. fia_caps passes drc, lvs (every capacitor and the 14 ports match once parallel units are merged) and pex, and measures 116.84 by 120.38 µm, 14065 µm². At the 7.13 µm pitch of commit cccccf7 it measured 13969 µm², and the one-unit array of commit aa49f07 13816 µm². The dummy ring and the array inside it take 10716 µm² to the edges of their Metal5, and the exits, the VSS spines and the guard ring the rest.

The rows caps_ratio_snc and caps_ratio_gain are the project's own, at ±0.25% on every corner, half of the specification's ±0.5%. The bench `benches/ihp/caps_ratio.sp` runs on the extracted array. It drives one plate port at a time at 3 kHz with every other port on an AC ground, takes the transcapacitances, and prints the same figure names as the integrator's ratio bench for each half.

| corner | snc_error_pct | gain_error_pct | snc_error_pct, aa49f07 | gain_error_pct, aa49f07 |
|---|---|---|---|---|
| tt | −0.073 | +0.024 | −0.106 | +0.013 |
| ss_cold | −0.067 | +0.022 | −0.096 | +0.012 |
| ff_hot | −0.081 | +0.027 | −0.117 | +0.015 |

These figures hold every other plate on an AC ground, and in the integrator's phases the array of commit 2548079 misses both ratio rows of the specification by far, because the C_CLS top plates then sit on F or on the output while X is the summing node.

The last two columns are from `signoff run signoff/fia_ihp.toml` on commit aa49f07, with one C_SNC unit, where drc, lvs and pex passed and both halves read the same. C_SNC read low there because Magic gave it 0.095 fF of wiring coupling against 0.149 fF for each C_S unit.

The hand check at tt is from the same run of commit aa49f07 and has not been repeated on the two-unit array. It sets the extracted capacitances against the model of cap_cmim, 1.5 fF/µm² of area and 0.04 fF/µm of perimeter, which gives 49.99 fF per unit:

| capacitor | units | hand (fF) | extracted (fF) | difference |
|---|---|---|---|---|
| C_S | 20 | 999.9 | 1009.5 | +0.96% |
| C_I | 40 | 1999.7 | 2018.7 | +0.95% |
| C_SNC | 1 | 49.99 | 50.42 | +0.86% |

The difference is the parasitic coupling between the plates, 0.33 fF per unit in the unit itself and the wiring above. `tests/test_caps.py` holds each within 0 to 2% and shows that a missing unit (19 of 20) falls outside.

## Layout check

`python -m cirfloat check-layout CELL --kit ihp-sg13g2` reads the GDS and the Design, and `make test` runs it on every layout. It finds the nets with KLayout's netlist extraction of the GDS, so unit membership comes from the drawn plates. On fia_caps it finds one closed ptap ring on VSS round all 210 MIM units, and 54 dummies among them, each with both plates on VSS. C_S and C_I of each half, and every capacitor of both halves together, sit exactly on the centre. C_CLS of each half lies 0.25 of a pitch off, and C_SNC of each half 1.000 pitch off, which is the worst group (CSNCP) and exactly on the limit of one step. On fia_core it finds nine closed and tied rings on SG13G2, the outer ring round every MIM among them, and seven on SKY130 (`--kit sky130A`), the capacitor row's among them, and both inverter pairs exactly on their centres on both kits.

On SG13G2 the layout check also measures the space beside wide lines, M1.e and M1.f on Metal1 and Mn.e and Mn.f on Metal2 to Metal5, with the values of the kit's KLayout deck (`sg13g2_tech_default.json`). The deck measures these rules as a separation between a metal and its own wide part, which reports nothing between two plain shapes, so signoff's drc does not find such a gap. A gap counts when it is under the rule's space, one of its sides bounds a part wider than the rule's width, and the two sides face each other over more than the rule's run. fia_caps and fia_core pass all ten rules. On SKY130 the layout check has no such rule.

## Faults

| fault | patch | caught by |
|---|---|---|
| cs_unit_missing_lvs | `tests/faults/cs_unit_missing.patch`, CSP_0 not drawn | lvs |
| cs_unit_missing_ratio | the same | caps_ratio_gain (about −4.97% on every corner) |
| ring_gap | `tests/faults/ring_gap.patch`, one corner of every ring open | the layout check ("FAIL open") |
| swapped_units | `tests/faults/swapped_units.patch`, both C_SNC units of the P half exchanged with the two outer C_CLS units of the middle row under unchanged straps | the layout check ("CSNCP has 0 units, 2 expected") |
| floating_dummies | `tests/faults/floating_dummies.patch`, the VSS lines of the upper and lower dummies stop short of their vias | the layout check ("24 dummy units on 24 nets that are no supply") |
| plate_space | `tests/faults/plate_space.patch`, the plates back at the 0.21 µm of M5.b | the layout check ("FAIL M5.e", 391 gaps) |

Each patch was applied to its own scratch copy of the working tree of commit cccccf7, the cell built again and its check run outside signoff, and every fault was caught as listed. plate_space was run the same way on commit 90c90db. The signoff faults stage of the CI run repeats them.

The last fault is a mistake that the generator made while the array was compacted. LVS passed it, because it drops dummies whose plates are shorted, and the floating dummies moved caps_ratio_snc of the one-unit array to −0.26% at tt in a `signoff sim` of the working tree before commit aa49f07. The layout check now requires every dummy to sit on a supply.
