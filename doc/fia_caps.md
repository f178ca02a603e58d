# Capacitor array on IHP SG13G2

The capacitor array `fia_caps` holds every unit capacitor of the first integrator: C_S, C_SNC, C_CLS and C_I of both halves, each a cap_cmim of 5.72 µm square (49.99 fF) from the SG13_dev PCell. The unit counts come from the engine's sheet (20, 1, 16 and 40 per half). The array is its own cell so that it is signed off alone before the integrator places it as a subcell, and its ports are the integrator's plate nets. The Design is `fia_caps` in `cirfloat/cells.py`, the generator is `cirfloat/layout/caps.py`, and the schematic `cells/ihp/fia_caps.spice` holds the 154 active units only, because LVS drops the shorted dummies.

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

The active units fill 14 columns by 11 rows at a pitch of 7.13 µm, which is the unit plus twice the 0.6 µm Metal5 enclosure of the MIM (MIM.c) and the 0.21 µm Metal5 space. The N half is the image of the P half through the centre of the array, so the two halves see every linear gradient alike.

- Each column holds an upper and a lower segment of five units. Column pairs mirrored about the centre alternate between XP above and XN below, and XN above and XP below, so both summing nodes centre in x and in y.
- Within the XP segments, C_S takes one mirrored pair of units in each row of both bands, so C_S and C_I both centre exactly.
- C_CLS of each half takes six units of the middle row and one whole column, and its centroid lies 0.06 of a pitch from the centre.
- The two C_SNC units sit at the two centre cells of the middle row, each half a pitch from the centre.
- A full ring of dummy units surrounds the array (54 units, 16 by 13 in all) with both plates on VSS, and a ptap guard ring surrounds the whole cell.

## Wiring

Each unit reaches its top plate through a TopVia2 onto a 2 µm TopMetal2 strap that runs along its column segment and leaves the array over the dummy row. C_CLS of the middle row leaves sideways on TopMetal2. The upper segment of the C_SNC column joins the neighbouring XP column on TopMetal1, so the C_SNC strap has the column to itself. Beyond the dummy ring each strap drops through a TopMetal1 pad, TopVia1 and a Metal5 island to a Metal4 line and on to a Metal3 bus.

Each bottom plate goes down through a Via4 in its Metal5 margin to a Metal4 stub and a Metal3 track of its net, one track per net and row. The buses of the straps run on Metal3 under the dummy rows, and tracks and buses meet on Metal2 spines under the dummy columns. The track slots are ordered so that no track runs beside the other plate of its own capacitor, and the spines so that no track crosses the spine of its other plate. Each dummy ties its plates through a TopVia1 on a Metal5 tongue beyond its plate and goes down to VSS, the side dummies to a Metal4 spine beside the column and the upper and lower dummies to a VSS bus.

## Coupling report

The generator writes `build/gds/ihp/fia_caps.coupling.md` beside the GDS. It computes the coupling between the two plate nets of each capacitor from the drawn shapes and the nominal coefficients of Magic's extraction file for the kit: area overlap less what the layers between cover, sidewall between facing edges within 2 µm, and fringe over 1 µm beyond each edge. What one unit gives between its own plates when drawn alone is taken off once per unit, so the report holds the wiring.

| plates | units | wiring coupling, model (fF) | Magic (fF) | limit (fF) |
|---|---|---|---|---|
| XP to OUTP | 40 | 4.06 | 5.67 | 2 |
| XP to SBP | 20 | 2.10 | 2.97 | 2 |
| SNCP to VCM | 1 | 0.168 | 0.095 | 0.1 |
| CLTP to CLBP | 16 | 1.77 | 1.99 | none |

The Magic column is the plate-to-plate capacitance of signoff's extraction of commit aa49f07 less 0.333 fF per unit, which Magic gives for one unit drawn alone (`tests/cases/coupling/`). The model lies within 0.71 to 1.77 of it, and `tests/test_caps.py` holds that ratio between 0.5 and 2. The N half reads the same.

Both measures put the summing-node pairs over their 2 fF limit, and the model puts C_SNC over its 0.1 fF. Every strap must cross the exposed Metal5 margin of the units that it connects. One crossing of a 2 µm TopMetal2 strap gives about 0.05 fF by the kit's coefficients, so 40 units of C_I cannot stay under 2 fF with any strap, and the array gives 0.10 fF per unit. The coupling is spread over every unit in proportion, so the ratios move little (see below). The attempts were:

1. TopMetal1 straps through dummies tied to the strap's net: 23 fF between XP and OUTP by the area and sidewall model, mostly the Metal5 sidewall of the XP dummies beside C_I units.
2. TopMetal2 straps with VSS dummies: 3.9 fF by the same model, mostly spines of the two plates side by side.
3. Spines and tracks ordered so that no line runs beside its other plate: 0.83 fF by area and sidewall, and 4.01 fF once fringe is counted.
4. The buses moved under the dummy rows and the spines under the dummy columns, which saves 1940 µm²: 4.06 fF, once the spine of XP lies outside the spines that the tracks of OUTP and SBP come from (4.44 fF before). This is the layout described above.

## Results

From `signoff run signoff/fia_ihp.toml` (signoff 1.6c) on commit aa49f07. fia_caps passes drc, lvs and pex, and measures 130.71 by 105.70 µm, 13816 µm². The dummy ring and the array inside it take 10530 µm² to the edges of their Metal5, and the exits, the VSS spines and the guard ring the rest.

The rows caps_ratio_snc and caps_ratio_gain are the project's own, at ±0.25% on every corner, half of the specification's ±0.5%, because the routes between cells add their share later. The bench `benches/ihp/caps_ratio.sp` drives one plate port at a time at 3 kHz with every other port on an AC ground, takes the transcapacitances, and prints the same figure names as the integrator's ratio bench for each half.

| corner | caps_ratio.snc_error_pct | caps_ratio.gain_error_pct |
|---|---|---|
| tt | -0.106 | +0.013 |
| ss_cold | -0.096 | +0.012 |
| ff_hot | -0.117 | +0.015 |

Both halves read the same. C_SNC reads low because Magic gives it 0.095 fF of wiring coupling against 0.149 fF for each C_S unit.

The hand check at tt sets the extracted capacitances against the model of cap_cmim, 1.5 fF/µm² of area and 0.04 fF/µm of perimeter, which gives 49.99 fF per unit:

| capacitor | units | hand (fF) | extracted (fF) | difference |
|---|---|---|---|---|
| C_S | 20 | 999.9 | 1009.5 | +0.96% |
| C_I | 40 | 1999.7 | 2018.7 | +0.95% |
| C_SNC | 1 | 49.99 | 50.42 | +0.86% |

The difference is the parasitic coupling between the plates, 0.33 fF per unit in the unit itself and the wiring above. `tests/test_caps.py` holds each within 0 to 2% and shows that a missing unit (19 of 20) falls outside.

## Layout check

`python -m cirfloat check-layout CELL --kit ihp-sg13g2` reads the GDS and the Design, and `make test` runs it on every layout. It finds the nets with KLayout's netlist extraction of the GDS, so unit membership comes from the drawn plates. On fia_caps it finds one closed ptap ring on VSS round all 208 MIM units, 54 dummies, each with both plates on VSS, and every group within one pitch of the centre: C_S, C_I and C_CLS of both halves together exactly, C_CLS of each half 0.06 of a pitch off, and C_SNC of each half half a pitch off. On fia_core it finds seven closed and tied rings, the capacitor row now among them, and both inverter pairs exactly on their centres.

## Faults

| fault | patch | caught by |
|---|---|---|
| cs_unit_missing_lvs | `tests/faults/cs_unit_missing.patch`, CSP_0 not drawn | lvs |
| cs_unit_missing_ratio | the same | caps_ratio_gain |
| ring_gap | `tests/faults/ring_gap.patch`, one corner of every ring open | the layout check ("FAIL open") |
| swapped_units | `tests/faults/swapped_units.patch`, C_SNC and a C_CLS unit exchanged under unchanged straps | the layout check ("CSNCP has 0 units") |
| floating_dummies | `tests/faults/floating_dummies.patch`, the VSS lines of the upper and lower dummies stop short of their vias | the layout check ("nets that are no supply") |

The last fault is a mistake that the generator made while the array was compacted. LVS passed it, because it drops dummies whose plates are shorted, and the floating dummies moved caps_ratio_snc to -0.26% at tt in a `signoff sim` of that working tree. The layout check now requires every dummy to sit on a supply.
