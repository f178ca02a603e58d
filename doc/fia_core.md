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

The capacitors sit over the devices. The NMOS row is at the bottom and the PMOS row above it, each with the input pair in the middle and the switches of one half in a ring of their own on each side. Both reservoirs are placed on the vertical axis over these two rows, C_RES_A on the left and C_RES_B on the right, turned over so that their terminals come out above them. The replica bias forms a third row above the reservoirs. The four C_C stand in a column on each side, the P half's on the left, and the two C_C of a column set the height of the cell. The input units of each pair form a cross-coupled quad on the axis (MNP and MNN on the left, their mirror images on the right), so both centroids fall on the centre of the quad. The whole cell sits in a ptap ring tied to VSS, which also encloses every MIM.

The sensitive node of each capacitor is its top plate, the floating FIA gate for C_C, whose Metal5 bottom plate is the input (the summing node in the integrator). Nothing but the bias and supply nets and the C_C's own half (INx, GNx, GPx) may be routed under a C_C plate, and Metal4 not at all, because Metal4 under the bottom plate adds to the summing-node capacitance. No device lies under a C_C.

The router (`doc/router.md`) wires every net on Metal1 to Metal4 from the Design's net list. Each MOS terminal is a pin at its Via1, reached from the 0.5 µm grid through a short Metal2 bar, and each capacitor terminal is a pin at the bottom of its via stack. The P and N nets and the A and B reservoir nets are routed as mirrored pairs. The gate and input nets keep two tracks away from the outputs and phase lines where they can. `python -m cirfloat layout fia_core` writes the coupling report of the sensitive pairs beside the GDS (`build/gds/ihp/fia_core.coupling.md`), with the pair results of the router and the grid. The drawing and routing take about 15 s.

The same generator draws the core of any spec the engine sizes on SG13G2. A reservoir or C_C that the engine splits into several squares stacks its units in its column. The cores of the four SG13G2 specs of `tests/cases/specs/`, sized with `python -m cirfloat size` and drawn on commit 240afdd, pass drc and lvs in `signoff run --only drc,lvs` on a configuration of their own, and measure 6225 µm² (ihp_small_slow), 23873 µm² (ihp_wide_ratio), 45864 µm² (ihp_mid, two reservoir squares each) and 212710 µm² (ihp_large_fast, three reservoir squares each). Their core_gain after extraction was not run.

`python -m cirfloat check-layout fia_core` finds all nine rings closed and tied, every MIM inside the outer ring and both input pairs exactly on their common centres. The SKY130 core is still drawn by the row-and-channel floorplan (see On SKY130 below).

## Results

core_gain from `signoff run signoff/fia_ihp.toml --only drc,lvs,pex,spec` (signoff 1.6c) on commit 240afdd, with the extracted netlist, the bench `benches/ihp/core_gain.sp` and a 900 fF load on each output (C_SNC + C_CLS of the engine). The stretch rows core_gain_light and core_gain_heavy run the same bench into 0.5 and 1.8 pF. The same run passes drc, lvs and pex on fia_core. The requirement is a_op_db of at least 18 dB at every corner.

| corner | a_op, predicted | a_op, extracted | ratio | a_op_db, extracted | a_op_db at 0.5 pF | a_op_db at 1.8 pF |
|---|---|---|---|---|---|---|
| tt | −17.16 | −17.20 | 1.002 | 24.71 | 27.50 | 20.36 |
| ss_cold | −17.64 | −18.61 | 1.055 | 25.40 | 28.25 | 21.03 |
| ff_hot | −17.07 | −16.19 | 0.948 | 24.18 | 27.01 | 19.80 |

The gain is negative because each half is an inverter. Every corner meets the row with more than 6 dB to spare, and 1.8 pF keeps 1.80 dB at ff_hot. The cell measures 17492 µm².

### Before the redraw

The same sizes drawn by the row-and-channel floorplan, with the capacitors in a row of their own, measured 34788 µm². Its core_gain, from `signoff sim signoff/fia_ihp.toml core_gain` at each corner on commit bed80eb with the extracted netlist, is below. Redrawing raised the gain at every corner and load by 0.13 to 0.16 dB. The old floorplan ran each gate net through the capacitor channel to its C_C.

| corner | a_op at 0.9 pF | a_op_db at 0.9 pF | a_op_db at 0.5 pF | a_op_db at 1.8 pF |
|---|---|---|---|---|
| tt | −16.90 | 24.56 | 27.35 | 20.21 |
| ss_cold | −18.31 | 25.25 | 28.10 | 20.90 |
| ff_hot | −15.88 | 24.02 | 26.85 | 19.65 |

### Coupling

The coupling report of commit 240afdd has two pairs over their limits, both a C_C top plate against an output. GPP to OUTN is 0.67 fF, where the P half's PMOS gate net and the N output cross the axis beside each other in the PMOS quad, and GNP to OUTP is 0.43 fF, against 0.35 fF each. Magic's extraction of the same layout puts 0.61 and 0.62 fF between these nets. At the 6% of gain that 3.5 fF costs, 0.67 fF would cost about 1.1%. The core_gain figures above are measured with both in place. Every plate pair, both summing nodes against both outputs and every phase line against a C_C plate is under its limit.

| worst pair of each C_C top plate | model (fF) | Magic (fF) | limit (fF) |
|---|---|---|---|
| GNP to OUTP | 0.43 | 0.62 | 0.35 |
| GPP to OUTN | 0.67 | 0.61 | 0.35 |
| GNN to OUTN | 0.26 | 0.47 | 0.35 |
| GPN to OUTN | 0.30 | 0.66 | 0.35 |

The model reads 0.43 to 0.69 of Magic's figure on a gate and an output that meet at one device. The model has no poly layer, and Magic's figure takes in each device's own gate poly beside its drain contacts. On a gate and the other half's output it reads 1.09 to 1.68 of Magic. `tests/test_stacked.py` holds both against `tests/cases/coupling/magic_core_coupling.yaml` within a factor of 2, and the two pairs that miss it, each PMOS gate against its own drain (GPP to OUTP at 0.43, GPN to OUTN at 0.46), are listed misses.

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
