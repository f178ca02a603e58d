# FIA core

The FIA core is the amplifier of the first integrator. It has one CMOS inverter per half whose sources sit on the floating rails RP and RN. The NMOS and PMOS gates of each inverter are split, and each is coupled to the half's input through its own C_C. During reset the gates are tied through transmission gates to VBN and VBP, which come from a replica bias shared by both halves, and the outputs are tied to VCM. Two reservoirs, C_RES_A and C_RES_B, are recharged to VDD and connected across RP and RN for an amplification. The core has no tail source and no common-mode feedback, because the floating reservoir forces equal NMOS and PMOS currents.

The cell is described once in `cirfloat/cells.py`, with its sizes in `cirfloat/sizes.py`. The schematic `cells/ihp/fia_core.spice` and the layout `build/gds/ihp/fia_core.gds` are both written from that description (`make`), and `make views` draws a picture of the layout in `build/views/ihp/`.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| VCM | input | output reset level, VDD/2 |
| INP, INN | input | FIA inputs (the summing nodes in the integrator) |
| OUTP, OUTN | output | FIA outputs |
| PH_RST, PH_RST_B | input | reset of the outputs and the gate bias |
| PH_RA, PH_RA_B | input | reservoir A on the rails |
| PH_RB, PH_RB_B | input | reservoir B on the rails |
| PH_CHA, PH_CHA_B | input | reservoir A recharged to VDD |
| PH_CHB, PH_CHB_B | input | reservoir B recharged to VDD |

Both polarities of each phase are ports until the integrator brings its local phase buffers. RP and RN are labelled in the top cell as plain text, so that benches can probe them.

## Devices

The sizes come from the sizing engine (`python -m cirfloat size specs/integrator_ihp.yaml`, see the engine note), and the netlist and layout read them from `build/integrator_ihp/predicted.yaml`.

| devices | W/L (um) | notes |
|---|---|---|
| input NMOS and PMOS, each half | 20/0.4 | two 10 um units each, in common centroid (ABBA) |
| replica source | 2 x 0.5/10 in series | sets the replica current, 0.84 uA predicted at tt |
| replica NMOS diode, mirror, PMOS diode | 0.5/1 | |
| gate transmission gates | 3.4/0.13 both | settle C_C and the gate within the 155 ns reset |
| output transmission gates | 3.6/0.13 both | settle C_SNC + C_CLS within the reset |
| reservoir rail switches | 4.0/0.13 both | 10% drop at the peak phase current |
| reservoir charge switches | 0.5/0.13 NMOS, 1.0/0.13 PMOS | recharge within the 120 ns window |
| C_C | 2000 fF, cap_cmim 36.46 um square | four |
| C_RES_A, C_RES_B | 3500 fF, cap_cmim 48.25 um square | |

## Layout

Devices are placed in two rows, NMOS below and PMOS above, each device group inside its own guard ring (ptap1 or ntap1 bars). Every device terminal drops on a vertical line to a horizontal Metal3 track of its net. NMOS lines are Metal2. PMOS source and drain lines are Metal4, so they never meet the NMOS lines in the shared channel. Nets that appear in more than one channel are joined by Metal4 spines on the right. The capacitors form a row on top, inside a ptap ring of their own tied to VSS, and reach their own channel on Metal2. The spines stay beside the device rows, because spines placed beyond the wide capacitor row stretched every gate track across it and cost 0.8 dB of core_gain in a trial extraction. `python -m cirfloat check-layout fia_core` finds all seven rings closed and tied and both input pairs exactly on their common centres, on SG13G2 and on SKY130 (`--kit sky130A`).

## Results

core_gain from `signoff run signoff/fia_ihp.toml --only spec` (signoff 1.6c) on the working tree of commit cccccf7, with the extracted netlist, the bench `benches/ihp/core_gain.sp` and a 900 fF load on each output (C_SNC + C_CLS of the engine). The stretch rows core_gain_light and core_gain_heavy run the same bench into 0.5 and 1.8 pF. The prediction is the engine's at the design load, and the schematic was not simulated with these sizes. The requirement is a_op_db of at least 18 dB at every corner.

| corner | a_op, predicted | a_op, extracted | ratio | a_op_db, extracted | a_op_db at 0.5 pF | a_op_db at 1.8 pF |
|---|---|---|---|---|---|---|
| tt | −17.16 | −16.90 | 0.985 | 24.56 | 27.35 | 20.21 |
| ss_cold | −17.64 | −18.31 | 1.038 | 25.25 | 28.10 | 20.90 |
| ff_hot | −17.07 | −15.88 | 0.930 | 24.02 | 26.85 | 19.65 |

The gain is negative because each half is an inverter. The core reaches the plan's |A_OP| >= 16 into its own load at tt and ss_cold and falls just short at ff_hot (15.88), and it holds 18 dB at 1.8 pF with 1.65 dB to spare at ff_hot. `doc/engine.md` sets the design-load figures against the engine's predictions.

`signoff run signoff/fia_ihp.toml --only drc,lvs` on the same tree passes drc and lvs on fia_core (35 devices and 17 ports match), and the cell measures 34788 µm².

### Sheet of commit aa49f07

The design has changed since commit aa49f07, whose sheet had C_C = 1 pF and 4 pF reservoirs. Its core_gain, from `signoff run signoff/fia_ihp.toml` (signoff 1.6c) on commit aa49f07 with the extracted netlist and an 850 fF load on each output, is kept below. The extracted figures are those of the earlier run on commit 24c484b to the last digit shown. The schematic column is `signoff sim ... --schematic` on commit 24c484b, whose core schematic was the one committed at aa49f07.

| corner | a_op, predicted | a_op, schematic | a_op, extracted | a_op_db, extracted |
|---|---|---|---|---|
| tt | -17.37 | -17.09 | -16.97 | 24.59 |
| ss_cold | -17.89 | -18.41 | -18.44 | 25.31 |
| ff_hot | -17.25 | -16.12 | -15.90 | 24.03 |

The cell measured 30896 µm² on commit aa49f07, against 29256 µm² before its capacitor row had a guard ring.

## On SKY130

The same Design is drawn on sky130A from the project's own primitives (`doc/sky130_primitives.md`) by the same floorplan, with sizes from `python -m cirfloat size specs/integrator_sky130.yaml`. The schematic is `cells/sky130/fia_core.spice` and the layout `build/gds/sky130/fia_core.gds`. VDD is 1.8 V, and the split gates give each input device its own bias, which the threshold sum of the 1.8 V devices needs at ss_cold (1.62 V, −40 °C).

| devices | W/L (um) | notes |
|---|---|---|
| input NMOS and PMOS, each half | 32/0.25 | two 16 um units each, in common centroid (ABBA) |
| replica source | 2 x 0.5/10 in series | |
| replica NMOS diode, mirror, PMOS diode | 0.5/1 | |
| gate transmission gates | 1.7/0.15 both | |
| output transmission gates | 4.7/0.15 both | |
| reservoir rail switches | 8.9/0.15 both | |
| reservoir charge switches | 0.5/0.15 NMOS, 1.5/0.15 PMOS | |
| C_C | 2000 fF, two cap_mim_m3_1 22.21 um squares each | four |
| C_RES_A, C_RES_B | 3000 fF, two cap_mim_m3_1 27.235 um squares each | |

core_gain from `signoff run signoff/fia_sky130.toml` (signoff 1.6c) on the working tree of commit cccccf7, with the extracted netlist, the bench `benches/sky130/core_gain.sp` and a 650 fF load on each output (C_SNC + C_CLS of the engine, thirteen 50 fF units). The schematic was not simulated with these sizes. Ratios are extracted over predicted a_op.

| corner | a_op, predicted | a_op, extracted | a_op_db, extracted | ratio |
|---|---|---|---|---|
| tt | −21.96 | −19.74 | 25.91 | 0.899 |
| ss_cold | −20.38 | −18.87 | 25.51 | 0.926 |
| ff_hot | −21.86 | −18.82 | 25.49 | 0.861 |

Every corner meets the 18 dB row with more than 7.4 dB to spare, and `make agreement` holds the prediction within its factor of 1.3. The same run passes drc, lvs and pex on prim_nfet, prim_pfet, prim_mim and fia_core, and fia_core measures 37996 µm².

### Sheet of commit 956f009

The design has changed since commit 956f009, whose sheet had C_C = 0.8 pF (one 19.85 um square) and 3.5 pF reservoirs (two 29.43 um squares each). Its core_gain, from `signoff run signoff/fia_sky130.toml` (signoff 1.6c) on the working tree of commit 956f009 with the extracted netlist and a 550 fF load on each output (eleven 50 fF units), is kept below. The schematic column is `signoff sim signoff/fia_sky130.toml core_gain --schematic` on the same tree.

| corner | a_op, predicted | a_op, schematic | a_op, extracted | a_op_db, extracted | ratio |
|---|---|---|---|---|---|
| tt | -23.54 | -22.79 | -20.52 | 26.24 | 0.872 |
| ss_cold | -22.50 | -22.61 | -20.13 | 26.08 | 0.895 |
| ff_hot | -22.83 | -21.02 | -19.05 | 25.60 | 0.834 |

In that run extraction cost 10% of the gain, against about 1% on SG13G2. The extracted netlist put 75 to 84 fF of wiring on each floating gate, which lowers the C_C coupling, and about 40 fF on each output against the 550 fF load. The gate nets reach their capacitors through the capacitor channel and a spine, across the whole width of the capacitor row. The cell measured 26549 µm².
