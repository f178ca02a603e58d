# Sizing engine

The engine turns a spec (`specs/integrator_ihp.yaml`, `specs/integrator_sky130.yaml`, or any other within the accepted range) into the sizes of the integrator and its FIA core, a predicted figure sheet and the testbenches of the block. It runs in five steps, each of which writes what the next one reads.

| step | module | writes |
|---|---|---|
| spec | `cirfloat/spec.py` | a checked Spec, or a refusal that names the key and its allowed values |
| device tables | `cirfloat/devices.py` | `build/tables/KIT/CORNER.npz` and `build/tables/KIT/mismatch.yaml` |
| theory | `cirfloat/theory.py` | sympy expressions for kT/C, 2kTγ/C_S, the gain model, the SNC condition, the CLS gain and r |
| sizing | `cirfloat/sizing/` | `build/NAME/predicted.yaml`, `predicted.md` and `predicted.svg` for `specs/NAME.yaml` |
| testbenches | `cirfloat/testbenches.py` | `build/NAME/benches/*.sp` from the sheet and `cirfloat/templates/` |

```
python -m cirfloat tables --kit ihp-sg13g2
python -m cirfloat size specs/integrator_ihp.yaml
python -m cirfloat benches specs/integrator_ihp.yaml
python -m cirfloat agreement build/integrator_ihp/predicted.yaml build/signoff/fia_ihp --figure core_gain.a_op
```

`make` runs the first three for both default specs, and the netlists and layouts take their sizes from the sheet of their kit's default. The committed decks in `benches/` are the ones written from the default sheets, and signoff's `[[rebuilt]]` holds them equal. `make test` runs the agreement check after signoff.

## Device tables

One ngspice deck per kit and corner holds every sweep, because loading the SKY130 models dominates a run. The corners are read from the locked limits (`signoff/fia_*.limits.toml`), so the tables and sign-off use the same process, supply, temperature and capacitor corner.

- NMOS and PMOS at four widths (20, 5 and 2 µm and the narrowest unit, 0.5 µm on SG13G2 and 0.42 µm on SKY130), six lengths from the kit minimum to 10 µm, and five source-body voltages from 0 to 0.9 V.
- One DC sweep of VGS from −0.2 V (10 mV steps) and VDS from 0 (50 mV steps) to the corner's supply. Each point keeps the drain current and the model's gm, gds, Vt, C_gg and C_gd. The sweep starts below zero because the leakiest devices at ff_hot are already above threshold at VGS = 0, and it runs with gmin = 1e-15 S so that the SKY130 off-currents stay above the solver's floor.
- ngspice drops vectors from a long `save` line without a message, and a dropped vector reads back as one constant. The deck saves in short lines, and the table builder refuses a table whose gm does not vary with VGS.
- The models report the intrinsic gate charge without the overlaps, so the gate-source and gate-drain overlap capacitances are added back. Without them the Miller charge of the 20 µm input devices was a factor of 20 low.
- An off NMOS and PMOS switch pair of 2 µm at the shortest length, one terminal driven at VCM in the same AC run, gives the capacitance that a switch puts on a floating plate, junctions and overlaps together: 1.63 fF per µm of width on SG13G2 and 0.61 fF/µm on SKY130 at tt.
- Vt at 100 nA·W/L, the slope factor n from the steepest subthreshold decade and the off-current at VDS = VDD are derived from the wide devices.
- The capacitance per area and per edge of cap_cmim and cap_mim_m3_1 comes from an AC run of two square capacitors. A third, rectangular one checks the fit.
- A_VT comes from a separate run at tt with the kits' mismatch models: 100 diode-connected pairs of each kind at W/L = 2/1 µm and 200 nA per square, seed 11. We report it in the pair convention, σ(ΔV_GS)·√(WL).

The current per µm of both kits' models grows with W. For sg13_lv_nmos at L = 0.4 µm, VGS = 0.5 V it is 15.3 µA/µm at 0.5 µm and 25.9 µA/µm at 20 µm. Values between the swept widths are therefore interpolated in log W. This matters for the replica bias, whose 0.5 µm devices set the current of the 20 µm input pair.

## Gain model

Each amplification phase starts from a full reservoir. At each reservoir voltage the engine solves for the rail levels at which the NMOS and PMOS of one inverter carry the same current, with the NMOS body effect. This gives the inverter current, gm, gds and the gate capacitances along the discharge. The phase is then integrated in time:

- The reservoir falls by the current of both inverters.
- Each floating gate follows the input through C_C against its gate capacitance, and the output through C_gd. This Miller feedback takes the gate swing from about 0.95 to 0.7 of the input over a PH_SNC.
- The output integrates gm times the gate voltage, less gds times the output, into the phase's load.

Beside it the sheet reports the closed form of the CLS-assisted FIA paper (Section II, eq. 5) with the charge-weighted n_eff of the same trace and half the reservoir drop as ΔV_S. The integrated gain is 0.61 to 0.63 of eq. 5 on SG13G2, close to the plan's estimate of 0.6 to 0.68, and 0.48 to 0.61 on SKY130.

## Sizing

The unit capacitor is the square nearest 50 fF. C_S and C_I are whole units, and the search starts from C_SNC = C_S/A_OP at tt. The input pair is tried at each table length from 0.25 to 1 µm, at the area that the offset allows (at least 8 µm²), on replica diodes of 1 and 2 µm length, which set the start current of a phase. For each replica the input pair with the highest PH_SNC gain at the worst corner goes on to a search in which every C_C, C_RES and C_CLS on a grid is predicted phase by phase, each phase at its own load and feedback factor:

| phase | load | feedback |
|---|---|---|
| PH_SNC | C_SNC + C_CLS | open loop |
| PH_A1 | C_CLS + C_I in series with the summing node | β1 = C_I/(C_I + C_Σ) |
| PH_A2 | C_CLS in series with the output node | β2 = β1·C_CLS/(C_CLS + C_O) |

Each search keeps the design with the least reservoir current, to 0.1 µA, whose A_eff reaches the cls_gain target plus the gain margin (41 dB for the defaults, the 40 dB row with 1 dB of margin) at every corner. Among those it takes the best predicted loop gain, then the smaller capacitors. C_C runs from 0.6 to 2 pF. It costs area but hardly any current, and on the schematic the loop gain rose by 1.5 dB at tt from 1 to 1.66 pF for 0.05 µA. The engine takes the replica whose design draws the least reservoir and replica current. Both reservoirs are the same size in this release, because the floorplan draws them as one group. Switches are sized for seven time constants at every corner within their phase, the rail switches for a 10% drop at the peak phase current, and a capacitor larger than the kit's largest square is split into equal squares. The summing-node reset and the SNC switches get fourteen time constants. The reset carries C_S, both C_C and C_I in series with the output load, and it settles together with the floating gates through their own switches, so with seven the integrator measured 30 dB of cls_gain at ss_cold. The input switch gets fourteen as well, within PH_SE rather than PH_S, because what the bottom plate moves after PH_SE falls reaches the output through SNC. C_CLS is reset through two switches in series, and takes its PH_A1 estimate through two, so each gets half the resistance. The estimate pair gets fourteen time constants of PH_A1, because C_CLS lags the FIA output while that output still moves. The level-shift switches get four, because they inject charge that follows the output onto the held output (`doc/fia_integrator.md`).

After the search C_SNC is fixed at C_X/A_OP. This is the SNC condition (C_SNC/C_S)·A_OP = 1 of the CLS-assisted FIA paper (Section II) with A_OP taken from the sampled input. The paper has C_S alone on the summing node, but a step at the C_S bottom plate reaches the summing node scaled by C_S/C_X, so the gain from the sampled input to the FIA output is A_OP·C_S/C_X, and the condition becomes C_SNC·A_OP = C_X. The snc bench measures exactly C_SNC·A_OP/C_X. C_X is the summing-node capacitance in PH_SNC: C_S, the wiring, C_I in series with the output load, and each C_C in series with its gate, where the gate sees C_gd multiplied by A_OP because the FIA output moves against it. The closure counts the units alone, and the predictions add the terminals of the two SNC switches, which take charge from the FIA output and give it to the summing node with the units (2 × 1.63 fF/µm of switch width on SG13G2, 6.5 fF at 2 µm). A_OP is the geometric mean of the PH_SNC gains of the corners, taken again for each count because C_SNC loads the phase. Where the nearest whole count misses C_X/A_OP by more than 15%, the next count up is taken and PH_SNC starts later, which lowers A_OP onto it, with C_RES as the search chose it. Where even the shortest window (20 ns, or a quarter of the full PH_SNC where that is shorter) can't get there the nearest count stays, with its miss in the sheet's checks, because a unit of its own size is not drawn. On SG13G2 C_X/A_OP is 1.90 units, so C_SNC is two units on the full window. Counted in the closure, the switch terminals would take that to 1.70 units, two units would miss by 18%, and PH_SNC would start at 217 ns with A_OP at 13.7 and 3.8 µm SNC switches. We ran that design on the schematic (`signoff run signoff/fia_ihp.toml --only drc,lvs,pex,spec` on commit 8df46cc, with C_RES at 4 pF from the reservoir walk): every row was met, snc_match read 0.86 to 1.06, but fia_gain fell from 23.6 to 21.4 dB, core_gain from 24.2 to 22.2 dB, the supply rose from 13.7 to 14.0 µA, the loop gained only 0.07 dB at ss_cold, and core_gain_heavy fell to 17.6 dB against its 18 dB stretch row, because the core_gain bench runs over the shortened PH_SNC. The closure therefore leaves the terminals out until the heavy and light rows measure over a window of their own. On SKY130 it is 1.38 units, one unit misses by 27%, and no window brings A_OP onto two, so that check is missed there.

The search ranks candidates by the finite-gain form of the CLS gain, with the open-loop gain of each phase as a static A. It reads 2 to 3 times under the schematic, but it is the search's floor, so that no reservoir falls below the charge the schematic has passed with. The sheet's figures come from the loop model below.

## Closed-loop model

A charge-limited FIA in its loop is not a static amplifier, and the error it leaves at the end of a phase is set by the network as much as by the FIA. The engine therefore integrates one half of the integrator in time through PH_A1, the gap and PH_A2 (`cirfloat/sizing/loop.py`). The nodes are the summing node, both floating gates, the FIA output, the integrator output, both plates of C_CLS, the C_S bottom plate and the C_SNC plate. The switches that are on in a phase are conductances at their channel level, the FIA output and C_CLS top switches at the output state. The FIA injects gm times each gate into its output, less gds times the output, with gm, gds, C_gg and C_gd taken along the reservoir trace of the phase. Each half sits at its own output level (VCM ± state/2 in PH_A1, VCM in PH_A2, where C_CLS holds the state), and the rails split where both halves' currents balance. Device capacitances follow the bias, so each step conserves charge. A sampled step at each output state of the cls_gain row gives A1 = −F/X at the end of PH_A1 and A_eff = −O/X at the end of PH_A2, as the cls_gain bench reads them. Run on both halves, three corners and two states (a state and its mirror give the same errors), it takes about 7 s of a sizing.

The loop figures come from the worst state's A_eff with `theory.loop_model`, g/(1 − p) = A·C_S/(C_X + C_I·C_O/(C_I + C_O)), because the transfer bench walks the output across every state. C_X holds the bottom plates of C_C at Magic's field coefficient (7.136 aF/µm² for Metal5 and 12.37 aF/µm² for met3, 19 fF per half on SG13G2), which the schematic does not have.

We set the model against the end errors of the schematic, measured by `tests/cases/loop/phase_errors.py` (output walked to the state as in the cls_gain bench, a 40 mV step sampled in the third cycle, each figure that cycle less the one before). The first columns are the plan's first models: the open-loop gain of the phase as A (old), and exp(−β·A_OP) + 1/(β·gm/gds) (two-term), both with the sheet's state-free A_OP and gm/gds.

| corner | state (V) | A1 old | A1 two-term | A1 loop model | A1 schematic | A_eff old | A_eff loop model | A_eff schematic |
|---|---|---|---|---|---|---|---|---|
| tt | ±0.2 | 12.1 | 43 | 33.8 | 34.4, 34.6 | 119 | 313 | 360, 356 |
| tt | 0 | 12.1 | 43 | 34.0 | 35.0 | 119 | 314 | 359 |
| ss_cold | ±0.2 | 12.4 | 49 | 18.3 | 18.5, 17.8 | 128 | 190 | 276, 272 |
| ss_cold | 0 | 12.4 | 49 | 28.7 | 32.3 | 128 | 282 | 662 |
| ff_hot | ±0.2 | 12.1 | 41 | 32.7 | 32.0, 32.5 | 117 | 295 | 308, 314 |
| ff_hot | 0 | 12.1 | 41 | 32.9 | 32.7 | 117 | 296 | 322 |

What sets the rest of the error:

- The static floor. At the end of PH_A1 the FIA holds F = −X·a·gm/(gds + b·gm), where a = C_C/(C_C + C_gg) is the gate's share of X and b = C_gd/(C_C + C_gg) its share of F. The C_gd term alone takes the floor from 43 to 35 at tt, which the schematic reads (34.4 to 35.0).
- The switch network. At ss_cold the FIA output switch is 18 kΩ at VCM and 2 to 7 kΩ at VCM ± 0.1 V, and the FIA has drained reservoir B to 0.82 V. The loop through that switch has not settled when PH_A1 ends, so A1 falls to 18 at the ±0.2 V states. A wider output switch does not help (A1 at state 0 falls from 28.7 to 18.5 at twice the width in the model), and 1.3 times the reservoir raises A_eff at ±0.2 V from 192 to 233.
- PH_A2. C_CLS gives up charge to the output load as the output moves, so the FIA output ends at (1 + C_O/C_CLS) times what PH_A1 left (2.3 mV for a 20 mV step at tt on the schematic, 2.2 mV in the model), and X at that over the floor.

Two effects are not in the model. The FIA output jumps when PH_A1 ends (4 mV of the 20 mV step at tt), from the injection of the switches that open onto the floating FIA output, and it takes the summing-node error from −544 to −312 µV at tt and to about zero at ff_hot, but from −592 to −680 µV at ss_cold. At ss_cold at state 0 the schematic ends PH_A2 with X under the floor of the tables (F/X = 86 against a gm/gds of 39), so A_eff reads 662 against 282. Both stand as listed misses of cls_gain at ss_cold.

The loop model checks the design that the search chose, and a spec whose design misses is infeasible. The worst cls_gain and the worst loop DC gain of the loop model are limit checks at their targets plus the gain margin (1 dB unless the spec sets `gain_margin_db`). The margin is for extraction: the wiring of X and of the FIA outputs, which the schematic does not have, takes about 0.3 to 0.6 dB of the loop at 50 to 100 fF per half against 1.45 pF. It does not cover the model's own error, which reads the loop up to 3.4 dB high at tt and ff_hot, where the leak at the falling edge of PH_A2 is not modelled, but within 0.6 dB at ss_cold, the corner that binds.

These estimates enter the sizing and are written once here:

| estimate | value |
|---|---|
| summing-node wiring | 30 fF |
| FIA output wiring and junctions | 30 fF |
| quantizer input on the integrator output | 100 fF |
| wiring of each phase net | 50 fF |
| phase buffer self-load | half the switch gates it drives |

## Any spec

A spec is sized into `build/NAME/`, named after its file, so a new spec never replaces a default sheet. The search ranges are those of a 1 pF C_S at 2 MHz, scaled:

| range | base | scaled by |
|---|---|---|
| C_RES | 3 to 6 pF | C_S/1 pF |
| C_C | 0.6 to 2 pF | C_S/1 pF |
| C_CLS | 6 to 40 units against 20 units of C_S | the C_S count/20 |
| input pair width | the offset area over the length, at most 40 µm | the drive, C_S/1 pF times the clock/2 MHz, never below 1 |

The input pair's current has to move a load that grows with C_S within a phase that shrinks with the clock, so its width follows both. The reservoir charge of a phase follows the load alone. The gain grid holds each phase gain at 0.3 to 2.8 pF of load, and points are added by factors of 1.3 past either end until every load of every candidate lies inside, from one C_SNC unit to twice the first estimate. A load outside the grid stops the sizing with a message. It is never read off the end. A candidate whose phase drains its reservoir has no gain and is never chosen.

The targets come from the spec or from the kit's signoff configuration. A spec may set `supply_ua`, `cls_gain_db`, `loop_gain_db`, `fia_gain_db`, `core_gain_db` and `offset_mv`, each refused outside its range (`cirfloat/spec.py`). Each one it leaves out is the limit of its row (supply_current, cls_gain, loop_dc_gain, fia_gain, core_gain, offset). The gain margin is `gain_margin_db`, 1 dB unless set. The SNC product window is the snc_match row's, 0.7 to 1.3.

The sheet's checks are of three kinds. A limit check holds a figure that the search sizes for, against its target: cls_gain in the finite-gain form and in the loop model, the loop DC gain of the loop model, each with the margin, the PH_SNC gain, the core gain, the supply, the offset, the output range and the noise with SNC. Stretch checks hold the SNC product at the least and greatest corner to the snc_match window. Engine checks hold the C_SNC closure and the intrinsic gain gm/gds at the end of PH_A2, which must reach the gain A that brings A_eff to the cls_gain target with both phases at A and the design's β1 and β2 (about 16 with β1 = 0.6, β2 = 0.3 and 40 dB). A spec is infeasible when a limit check is missed. The verdict names the binding check, which is the missed limit check farthest from its target as a ratio of linear values, with the best value found, the target and the spec key that sets it, and lists the other misses with their values. It is the first line of `predicted.md`. `size` writes the best design and exits 0, and `size --strict` prints the verdict and exits 3.

The testbenches are written from the sheet. Every phase edge comes from the sheet's phases and period, the fixed offsets and edges scale with the period against 500 ns, the loads come from the design, and the input steps that walk the output follow C_S/C_I and the output range. For the two defaults the written decks equal the decks that signoff has run since the integrator was built, apart from the title line, which names the command.

The sweep (`make sweep`, report in `doc/sweep.md`) sizes seven specs of our own over C_S of 0.25 to 4 pF, clocks of 0.5 to 8 MHz and C_S/C_I of 0.25 to 1 on both kits with `--strict`, and runs the generated core_gain, snc, cls_gain and transfer benches at tt on the schematic for every design, the best one of a refused spec too. Six of the seven are refused on the loop model's loop DC gain at ss_cold (29 to 38 dB against 41 dB), which the sweep does not measure. At tt the loop model holds on SG13G2: cls_gain reads 0.95 to 1.13 of the prediction and the transfer figures 0.57 to 1.63, with ihp_small_slow measured at 37.9 dB against 42.1 dB predicted. On SKY130 cls_gain reads 1.17 to 1.58, and two specs miss the factor of 2 on the loop (sky130_small_fast at 50.2 dB against 35.2 dB, and the gain error of sky130_mid), where the model puts an error that PH_A2 drives through zero down as a leak. The core gain reads 0.91 to 1.00 of the prediction, except at 4 and 8 MHz on SG13G2 (0.65 and 0.67), where the core had not been measured before.

## Predicted sheet

Each figure in `predicted.yaml` names its bench figure and row, with a value per corner and either a stated agreement factor, in signed linear units, or a bound for figures that centre on zero. The offsets are held as their spread: the figure says `statistic: 3sigma`, and the agreement check sets three sample standard deviations of the 40 samples at a corner against the predicted 3σ. The core gain carries a factor of 1.3, because the integration leaves out the rail-switch drop, the junction loads and the drift of the gates with the rails. Figures of cells that are not yet built carry 1.5. The sheet also holds the sizes, every supply term, the offset with PH_SNC low and with SNC (r per corner), the output-range headroom and the input-referred noise, together with the engine's own checks.

The core also drives other loads in the integrator, about 0.5 pF in PH_A2 and 1.8 pF in PH_A1, so the IHP configuration runs the core_gain bench at those loads as the stretch rows core_gain_light and core_gain_heavy (`at = {cl = [...]}`). The bench's cl is the whole load on each output, C_SNC + C_CLS of the sheet to whole fF, and the engine predicts at exactly that value with the reservoir, the PH_SNC window of the sheet and the core of the design row. It reads the other loads from the rows in `signoff/fia_ihp.toml`, so each load is written once. Such a figure is named after its row (`core_gain_light.a_op`) and carries its bench and at values. The agreement check reads it from exactly the run folder that signoff names after them (`tt_cl_500f`), and the figures of the same bench without at values leave those folders out.

## Results

core_gain on SG13G2. The prediction is from `python -m cirfloat size specs/integrator_ihp.yaml`, and the measurement from `signoff run signoff/fia_ihp.toml` (signoff 1.6c, extracted netlist, 850 fF load) on commit 24c484b, compared by `python -m cirfloat agreement`:

| corner | predicted a_op | measured a_op | ratio | predicted dB | measured dB |
|---|---|---|---|---|---|
| tt | -17.37 | -16.97 | 0.977 | 24.80 | 24.59 |
| ss_cold | -17.89 | -18.44 | 1.031 | 25.05 | 25.31 |
| ff_hot | -17.25 | -15.90 | 0.922 | 24.74 | 24.03 |

The core at the other loads, from `signoff sim signoff/fia_ihp.toml core_gain --schematic --at cl=500f,850f,1800f` on a working tree between commits 3162452 and 9c5897a, with the core schematic that is committed now, and from `signoff run signoff/fia_ihp.toml` (signoff 1.6c) on commit aa49f07. The extracted run repeats the design-load figures above. Ratios are measured over predicted a_op.

| load | corner | predicted a_op | schematic a_op | ratio | extracted a_op | ratio | extracted dB |
|---|---|---|---|---|---|---|---|
| 0.5 pF | tt | -22.29 | -21.98 | 0.986 | -21.83 | 0.979 | 26.78 |
| 0.5 pF | ss_cold | -23.29 | -23.89 | 1.026 | -23.87 | 1.025 | 27.56 |
| 0.5 pF | ff_hot | -22.01 | -20.74 | 0.942 | -20.51 | 0.932 | 26.24 |
| 1.8 pF | tt | -10.47 | -10.32 | 0.985 | -10.28 | 0.981 | 20.24 |
| 1.8 pF | ss_cold | -10.64 | -11.07 | 1.041 | -11.16 | 1.049 | 20.95 |
| 1.8 pF | ff_hot | -10.47 | -9.72 | 0.929 | -9.60 | 0.917 | 19.65 |

Every ratio is inside the factor of 1.3, and the core holds 18 dB at 1.8 pF with 1.65 dB to spare at ff_hot.

Those runs were of the earlier sheet, with C_C = 1 pF and 4 pF reservoirs. The engine now chooses 20/0.4 µm inputs, C_C = 2 pF, 3.5 pF reservoirs, C_CLS = 16 units and C_SNC = 2 units, with A_eff at 41.4 dB in the finite-gain form that sizes it (45.6 dB at worst in the loop model) and a supply of 14.6 µA at ff_hot. The fia_core drawn from these sizes measured 34788 µm² in the row-and-channel floorplan. Its core_gain at the design load of 900 fF (C_SNC + C_CLS), from `signoff run signoff/fia_ihp.toml --only spec` on the working tree of commit cccccf7 with the extracted netlist, was −16.90, −18.31 and −15.88 at tt, ss_cold and ff_hot against −17.16, −17.64 and −17.07 predicted (ratios 0.985, 1.038 and 0.930). Redrawn with its reservoirs and C_C over the devices and wired by the router, it measures 17492 µm², and the same run on commit 240afdd gives −17.20, −18.61 and −16.19 (ratios 1.002, 1.055 and 0.948, `doc/fia_core.md`). `build/integrator_ihp/predicted.svg` plots the reservoir voltage and the gain along each phase at every corner.

On SKY130 the sheet meets the gain rows with 32/0.25 µm inputs, C_C = 2 pF, 3 pF reservoirs and C_CLS = 12 units. It predicts 18.7 µA of supply at ff_hot against the 15 µA row. The sheet of commit 956f009 had C_C = 0.8 pF, 3.5 pF reservoirs and C_CLS = 10 units, with the reservoirs at 11.0 µA of the same 18.7 µA. The input devices start the phase at 185 µA there. The 2 µm replica lowers the start current but needs more reservoir charge for the same A_eff (14.1 against 13.0 µA of reservoir and replica current), so the engine keeps the 1 µm one. The phase wiring estimate alone is 3.2 µA at 1.98 V.

core_gain on SKY130, from `signoff run signoff/fia_sky130.toml` (signoff 1.6c, extracted netlist, 650 fF load, C_SNC + C_CLS of the sheet) on the working tree of commit cccccf7, is held by `make agreement` within the same factor of 1.3. Measured over predicted a_op is 0.899 at tt (−19.74 against −21.96), 0.926 at ss_cold and 0.861 at ff_hot. With the sheet of commit 956f009 and 550 fF it was 0.872, 0.895 and 0.834, where the schematic read 0.92 to 1.01 of the prediction and the extracted wiring took the rest (`doc/fia_core.md`).

The noise with SNC has a floor that sizing can't move. SNC cancels the sampled kT/C, but the FIA's own 2kTγ/C_S is 100.2 µV on SG13G2 and 104.2 µV on SKY130 at ff_hot with C_S at 1 pF (n_eff 2.03 and 2.19). The default specs therefore set a budget of 110 µV, that floor with room for the kT/C that SNC leaves within the snc_match window, and say so in the spec file. Their sheets predict 100.3 and 107.5 µV.

## Integrator figures

`make agreement` holds every figure of the integrator's benches against the sheet, each printed value of each run at a corner (both halves of the ratio bench). cls_gain has one figure per output state of its row (`cls_gain_low`, `cls_gain_mid` and `cls_gain_high` at −0.2, 0 and 0.2 V). The loop figures (transfer.dc_gain_db, leak_pct and gain_error_pct) agree within 1.5 at every corner, as do cls_gain at tt and ff_hot and at ss_cold at −0.2 V. These misses are listed in the Makefile and printed, and do not fail the test:

- cls_gain_mid.a_eff and a_eff_db at ss_cold (662 against 282) and cls_gain_high at ss_cold (288 against 190, a ratio of 1.52), for the reasons given under the closed-loop model.
- cm_drift.dvcm_mv. The bound counts the injection of the output reset switches and the leakage of the rail switches (2.1 mV), and the schematic reads 7.5 to 22.5 mV. The larger part is not modelled yet.
- ratio.snc_error_pct holds to 0.1% with two C_SNC units, the router's 0.1 fF coupling limit. On the schematic the ratio bench has its own error of −0.13% at ss_cold, so it misses there.
- offset.vos_snc_mv. The sheet scales the 3σ offset by r = 1 − C_SNC·A_OP/C_X, which is near zero with the product near 1, and the schematic leaves 0.4 to 0.9 mV of it with SNC running.

snc.product and ratio.gain_error_pct agree. The product is predicted with C_X of the PH_SNC network and with the switch terminals in C_SNC. Before the terminals were counted the sheet predicted 1.048, 1.072 and 1.042 at tt, ss_cold and ff_hot against 1.127, 1.045 and 1.172 on the schematic, which with 100 fF of C_SNC alone implies a C_X of 1442 to 1477 fF against the engine's 1602 to 1610 fF. With the 6.5 fF of the switch terminals of that design the same measurements imply 1536 to 1573 fF, 2 to 5% under the engine's C_X, so most of the difference was the terminals and the engine's C_X stands.

## Run times

Times of `python -m cirfloat tables` on this 2-core machine, each ngspice run on one thread:

| kit | tt | ss_cold | ff_hot | mismatch |
|---|---|---|---|---|
| ihp-sg13g2 | 57.8 s | 45.4 s | 67.6 s | 3.1 s |
| sky130A | 126.5 s | 101.2 s | 160.3 s | 3.0 s |

The two kits ran at the same time, one on each core. `python -m cirfloat size` takes about 30 s per spec. About 19 s of it goes to the discharge curves of the input-pair candidates, and the gain grid integrates every load of a phase in one pass.
