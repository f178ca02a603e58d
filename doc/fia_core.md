# FIA core on IHP SG13G2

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

| devices | W/L (um) | notes |
|---|---|---|
| input NMOS and PMOS, each half | 20/0.4 | two 10 um units each, in common centroid (ABBA) |
| replica source | 2 x 0.5/10 in series | sets the replica current, about 0.8 uA at tt |
| replica NMOS diode, mirror, PMOS diode | 0.5/1 | |
| gate transmission gates | 0.5/0.13 both | |
| output transmission gates | 4/0.13 NMOS, 2/0.13 PMOS | settle at ss_cold within the 155 ns reset |
| reservoir rail switches | 1/0.13 NMOS, 2/0.13 PMOS | |
| reservoir charge switches | 0.5/0.13 NMOS, 1/0.13 PMOS | |
| C_C | 600 fF, cap_cmim 19.9 um square | four |
| C_RES_A, C_RES_B | 3.5 pF, cap_cmim 48.25 um square | |

These sizes are a first cut from a schematic sweep of the core_gain bench at the three corners. The sizing engine will compute them from the spec.

## Layout

Devices are placed in two rows, NMOS below and PMOS above, each device group inside its own guard ring (ptap1 or ntap1 bars). Every device terminal drops on a vertical line to a horizontal Metal3 track of its net. NMOS lines are Metal2. PMOS source and drain lines are Metal4, so they never meet the NMOS lines in the shared channel. Nets that appear in more than one channel are joined by Metal4 spines on the right. The capacitors form a row on top and reach their own channel on Metal2.

## Results

core_gain from `signoff run signoff/fia_ihp.toml` (signoff 1.6c), with the extracted netlist, the bench `benches/ihp/core_gain.sp` and a 950 fF load on each output. The schematic column is `signoff sim ... --schematic` on the same commit. The requirement is a_op_db of at least 18 dB at every corner.

| corner | a_op, schematic | a_op, extracted | a_op_db, extracted |
|---|---|---|---|
| tt | -13.81 | -13.59 | 22.66 |
| ss_cold | -14.76 | -14.70 | 23.34 |
| ff_hot | -12.99 | -12.68 | 22.06 |

The gain is negative because each half is an inverter. The plan's design target of |A_OP| >= 16 in each phase is not reached at any corner (the best corner is 14.7). A schematic sweep, whose decks are not kept in the repository, showed that the Miller coupling from the drains into the floating gates takes the gate swing from 0.95 to about 0.70 of the input over the 82 ns phase, and that wider or longer input devices give back little. The engine work will revisit this together with the CLS gain of the integrator.
