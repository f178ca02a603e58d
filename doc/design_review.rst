Design review findings
======================

The first integrator of cirfloat is a fully differential switched-capacitor stage around a floating inverter amplifier (FIA). The FIA draws its charge from a reservoir switched onto the floating rails RP and RN, and the stage uses correlated level shifting (CLS) and sampling noise cancellation (SNC) through a shared C_SNC. A review of the plan, "Design review of the first plan", raised nine findings against it, a second review, "Review of the gain measurement and the capacitor placement", four more after the first core was signed off, and a third, "Review of the loop row, the SNC closure, the engine's reach and the CI budget", five more after the integrator's schematic landed. They concern the gain of the FIA and of the two CLS phases, the offset row under SNC, the output range on SG13G2, the budget of the C_SNC ratio, the CI run time, and the way benches and the agreement test read their figures. The plan was corrected for each of them, and we keep the findings here beside the part of the project that carries each one.

Status
------

The sizing engine and the FIA core (cell ``fia_core``) on IHP SG13G2 are built. The engine (``cirfloat/sizing/``, described in ``doc/engine.md``) sizes the integrator and its core on both kits from their specs and its own device tables, and writes a predicted figure sheet per kit. The core has split, capacitively biased gates with a replica bias shared by both halves, and two reservoirs with separate rail and recharge switches (``cirfloat/cells.py``), all sized by the engine. Its testbench ``benches/ihp/core_gain.sp`` is run on the extracted netlist at tt, ss_cold and ff_hot for the signoff row core_gain, and ``make test`` holds the engine's prediction against that measurement.

The integrator (cell ``fia_integrator``, ``doc/fia_integrator.md``) is built as a schematic from the same description, with the ping-pong reservoir schedule, the local phase logic and every switch sized by the engine. Its benches (fia_gain, snc, cls_gain, offset, ratio, cm_drift, supply, transfer and transfer_check) run in signoff on the schematic at tt, ss_cold and ff_hot, and the long forms (``make long``, ``doc/integrator_long.md``) report the per-phase gains, β and the reservoir voltages. The capacitor array (cell ``fia_caps``, ``doc/fia_caps.md``) is drawn in common centroid with its dummy ring and guard ring and is signed off alone, and the project's layout check (``python -m cirfloat check-layout``) passes on fia_core and fia_caps. The project's maze router (``doc/router.md``) wires the SG13G2 FIA core, which is redrawn with its reservoirs and C_C over the device rows. The integrator layout and the noise bench are not built yet. On SKY130 the FIA core is drawn from the project's own primitives by the same floorplan and signed off in ``signoff/fia_sky130.toml`` with three test cells of those primitives (``doc/sky130_primitives.md``), and the layout check passes on it. The SKY130 integrator, its capacitor array and its benches are not built. Where a row below depends on one of these parts, the part is open and ``signoff/pending`` lists it under the key given.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 7 25 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PH_A2 starved and the CLS gain overstated
     - PH_A1 and PH_A2 both drew on C_RES_B, so PH_A2 collected at most 2·ln2·C_RES/C_L (about 2.6 to 5.4). A_eff came to 29 to 38.6 dB against the 40 dB row.
     - high
     - C_RES_A serves PH_SNC and PH_A2 and is recharged during PH_A1, while C_RES_B serves PH_A1, so each amplification starts from a full reservoir. The core has both reservoirs with separate rail switches (``cirfloat/cells.py``). The engine predicts A1 and A2 each on a fresh reservoir with its own load and β. The integrator schedule is not built.
     - Signoff row cls_gain at vstate −0.2, 0 and 0.2 V at three corners, met on the schematic (45.7 to 49.6 dB) and open until the layout (``fia_ihp:spec:cls_gain``). ``tests/test_sizing.py`` runs a second phase on a drained reservoir through the engine and holds it under 2·ln2·C_RES/C_L, and ``tests/test_theory.py`` derives that bound. ``make long`` reports A1, A2, β1, β2 and the reservoir voltages at 370 and 495 ns against the predictions (``doc/integrator_long.md``); A1 reads 1.3 to 2.4 times the prediction and A2 1.2 to 2.0 times.
   * - 2
     - Gain model used outside its region, with wrong arithmetic
     - Eq. 5 of the CLS-assisted FIA paper (Section II) gives 16.9 at tt and 14.2 at ff_hot for C_RES = 1.8 pF, not 20. The start of the discharge is in moderate inversion, where the integrated gm gives only 0.6 to 0.68 of eq. 5.
     - high
     - The engine integrates gm from its tables along the discharge and reports eq. 5 with a charge-weighted n_eff beside it (``cirfloat/sizing/core.py``). It sized 4 pF reservoirs for the core, and the bench holds reservoir A on the rails from 165 to 247 ns.
     - Signoff row core_gain at tt, ss_cold and ff_hot (``benches/ihp/core_gain.sp``) gives the measured A_OP, and ``make agreement`` holds the engine's integrated prediction against it within a stated factor of 1.3 (measured over predicted 0.92 to 1.03). The sheet sets eq. 5 beside it (the integrated gain is 0.61 to 0.63 of eq. 5), and ``tests/test_theory.py`` checks eq. 5 at the plan's first numbers. fia_gain is met on the schematic (23.2 to 24.6 dB) and open until the layout (``fia_ihp:spec:fia_gain``).
   * - 3
     - SNC cancels the FIA offset, so nmos_half_width escaped the offset row
     - With SNC running the integrator offset is r·V_os with r = 1 − C_SNC·A_OP/C_X, about −0.09 to 0.2 over the corners. The 9 to 14 mV shift of the half-width NMOS shrinks to 5 mV or less and stays inside ±12 mV.
     - high
     - No change to the circuit. The offset row is measured with PH_SNC held low, and the SNC-on offset from the same samples goes to the stretch row offset_snc. Predictions carry r per corner.
     - Signoff row offset with PH_SNC low (40 samples at tt, ss_cold and ff_hot, within ±4.9 mV on the schematic) and stretch row offset_snc from the same runs (±1.9 mV at tt). The [[fault]] nmos_half_width in ``signoff/fia_ihp.toml`` halves one input NMOS through ``tests/faults/nmos_half_width.patch`` and must fail the offset row. The hand check with a planted 10 mV ΔVt is not run.
   * - 4
     - CI over budget, and a random noise figure in CI
     - The first count came to 314 ngspice runs per kit plus DRC, LVS and extraction of two cells and six fault copies on each kit, about 70 to 85 min on 2 cores. A noise benefit from 10 cycles has σ ≈ 2.7 dB, so a factor-2 test on it fails in about 60% of runs.
     - high
     - Offset in one transient per sample, extraction with "c", and fault copies that rebuild only what they touch. The noise bench runs both configurations in one deck with shared noise sources over about 50 cycles. No row or corner is dropped for time.
     - ``make test`` prints the wall time of each stage (``Makefile``), although with one cell and one bench these times say little about the full load. The offset bench runs one transient per sample, and the fault copies of the integrator rebuild only its netlist. The noise bench and its three-seed spread under 0.3 dB are open (``open:ihp:stretch:snc_noise``, ``open:engine:trnoise_sizing``).
   * - 5
     - Tied gates on SG13G2 leave almost no output range at ff_hot
     - At ff_hot sg13_lv_nmos has Vt ≈ 0.07 V, and with tied gates the intrinsic gain falls from 36 at VCM to about 6 at 80 mV below VCM. Gain rows with small steps at the reset point would still pass.
     - high
     - Split, capacitively biased gates with a shared replica bias (``cirfloat/cells.py``). The engine checks the end-of-phase reservoir voltage less 2·V_dsat against the output range and the intrinsic gain at the end of PH_A2 against 17 (both met in the predicted sheets).
     - Signoff row cls_gain at vstate −0.2, 0 and 0.2 V, open (``fia_ihp:spec:cls_gain``). ``tests/test_design.py`` checks that the inverters sit on RP and RN with split gates.
   * - 6
     - ratio_snc has 0.25 fF of absolute budget
     - For one 50 fF C_SNC unit, 0.5% is 0.25 fF, which 2.5 µm of minimum-spaced parallel run between its plate nets uses up. A common-centroid C_SNC routed through a shared 20 µm channel is off by about +2%.
     - medium
     - The router holds a coupling limit per plate pair (0.1 fF for C_SNC, 2 fF for C_S and C_I), keeps the C_SNC nets out of a shared channel unless a VCM track shields them, and reports every plate-pair coupling. The router (``doc/router.md``) reports the coupling of every pair it is given against its limit, and wires the SG13G2 core. It does not yet keep two nets out of a shared channel, and it routes no C_SNC net until the integrator is laid out (``open:layout:maze_router``).
     - Signoff rows ratio_snc and ratio_gain, open (``fia_ihp:spec:ratio_snc``, ``fia_ihp:spec:ratio_gain``). The array's own rows caps_ratio_snc and caps_ratio_gain pass on the extracted fia_caps as transcapacitances (−0.081% and +0.027% at worst), but in the integrator's phases the array of commit 2548079 misses the specification's ratio rows. The generator of fia_caps writes a coupling report for every plate pair of one capacitor (``build/gds/ihp/fia_caps.coupling.md``), held against Magic's extraction in ``tests/test_caps.py``. With two C_SNC units it puts XP to OUTP over its 2 fF limit (4.21 fF, XP to SBP 1.94 fF) and C_SNC at 0.287 fF against 0.1 fF. On the array with one unit Magic gave 0.095 fF where the model gave 0.169 fF; ``doc/fia_caps.md`` gives the analysis. ``tests/test_router.py`` routes two C_SNC plate nets through one channel and holds that the coupling model puts them over the 0.1 fF limit.
   * - 7
     - The agreement test cannot see a factor of 2 or a sign on dB figures
     - 24.6 dB against 18.6 dB is a factor of 2 in gain but a ratio of 1.32 in dB, so it passed. A swapped SNC transfer left every gated figure unchanged, and near-zero figures such as 2 mV against 0.8 mV failed a ratio test for no reason.
     - medium
     - Benches print signed linear gains beside the dB figures, and comparisons are made in signed linear units. Zero-centred figures are held to a predicted bound. The signed figure snc.product is held by the stretch row snc_match (0.7 to 1.3).
     - ``benches/ihp/core_gain.sp`` and ``fia_gain.sp`` print the signed a_op beside a_op_db, and ``cls_gain.sp`` the signed a_eff. ``cirfloat/agreement.py`` compares in signed linear units, and ``tests/test_agreement.py`` holds the unit cases (24.6 against 18.5 dB fails, against 19.0 passes, −17 against +17 fails, a missing or garbled figure fails). ``tests/test_snc_polarity.py`` applies ``tests/faults/snc_polarity.patch`` to a copy, measures snc.product at tt on both netlists and holds that the product changes sign and that the swapped one fails the agreement comparison. snc_match is measured on the schematic and met (1.04 to 1.17, ``open:ihp:stretch:snc_match`` until the layout exists).
   * - 8
     - The fia_gain reading depends on where the step falls
     - The FIA collects 85% of its gain in the first 2 ns after PH_SNC rises. A step at 205 ns reads 15.1 dB and fails the 18 dB row on a good design, and dividing by ΔV_in instead of ΔV_X loses another 0.8 dB.
     - medium
     - In fia_gain the step edge is at t1 + 2 ns with a rise under 1 ns, before PH_SNC rises, and the gain is ΔV_SNC/ΔV_X. In core_gain the step comes before the reservoir connects.
     - ``benches/ihp/core_gain.sp`` applies the step 158 ns into the cycle, before reservoir A connects at 165 ns (signoff row core_gain). ``benches/ihp/fia_gain.sp`` steps at t1 + 2 ns with a 0.5 ns edge and divides by ΔV_X (23.2 to 24.6 dB on the schematic). ``make long`` runs the step at 162 and at 205 ns and compares the difference with the engine's PH_SNC trace (within 9% at tt and 3% at ff_hot, 0.52 of it at ss_cold).
   * - 9
     - A layout fault voids a bench that probes inner nets
     - cs_unit_missing_ratio is a layout-only fault, so LVS fails and signoff can probe only nets labelled in the top cell. A ratio bench that drives inner plate nets would be voided, and a crash is no catch.
     - medium
     - The plate nets, the summing nodes and RP/RN are labelled in the top cell, and benches use only ports and labelled nets. In fia_core RP and RN are labelled (``cirfloat/layout/stacked.py`` on SG13G2, ``cirfloat/layout/floorplan.py`` on SKY130) and core_gain uses only ports.
     - ``tests/test_layout.py`` checks the RP and RN labels of the core. The integrator names its summing nodes, plate nets and rails as labels of its Design (``tests/test_integrator.py``), and its benches probe only those and the ports. fia_caps labels every plate net as a port, and its bench uses only ports. The [[fault]] entries cs_unit_missing_lvs and cs_unit_missing_ratio leave one C_S unit out of the array and fail lvs and caps_ratio_gain. The ratio run under that fault prints its figure (−4.98% on the P half) and is not voided. The integrator layout that must carry the labels (``open:ihp:cell:fia_integrator``) is not built.
   * - 10
     - The CLS budget took A1 at the PH_SNC load
     - The core's gain was measured into 0.95 pF. Into PH_A1's 1.8 pF the same core gave −8.99 at tt and −8.47 at ff_hot, and the CLS formula then gives 35.8 to 39.8 dB against the 40 dB row.
     - high
     - Every phase is budgeted at its own load and time. C_CLS is a free variable, and the engine sizes C_C, the reservoirs and the phase times for cls_gain with margin.
     - The project's stretch rows core_gain_light (0.5 pF) and core_gain_heavy (1.8 pF) run the core_gain bench on the extracted fia_core at three corners beside the design row, and ``make agreement`` holds the engine's prediction at each load within its factor of 1.3 (``doc/engine.md``). ``make long`` reports A1, A2, β2 and the reservoir voltages, and cls_gain runs at three corners and three output states, met on the schematic and open until the layout (``fia_ihp:spec:cls_gain``).
   * - 11
     - C_C over the device rows adds Miller coupling
     - With the summing node on every top plate, drain and output lines under the floating gate plate of C_C couple about 3.5 fF per gate, which takes A_eff at ff_hot to about 39.3 dB.
     - medium
     - The more sensitive node of each capacitor is its top plate, and only quiet wiring runs under C_C. Wiring under any plate is counted in the coupling report and in the engine's gate-side capacitance.
     - The SG13G2 fia_core is redrawn with its reservoirs and C_C over the devices. Only the bias and supply nets and the C_C's own half run under a C_C, and no Metal4. core_gain after extraction is −17.20, −18.61 and −16.19 at tt, ss_cold and ff_hot (24.7, 25.4 and 24.2 dB, within 1.055 of the prediction), and core_gain_light and core_gain_heavy are met at every corner (``doc/fia_core.md``). The router's coupling report (``build/gds/ihp/fia_core.coupling.md``) puts two C_C top plates over their 0.35 fF limit against an output, GPP to OUTN at 0.67 fF and GNP to OUTP at 0.43 fF, where Magic's extraction gives 0.61 and 0.62 fF. The engine's gate-side capacitance does not yet take the routed wiring from the report.
   * - 12
     - The area estimate used a pitch that breaks DRC, and left out the channels
     - A 50 fF unit needs a pitch of 5.72 + 2 × 0.6 + 0.24 = 7.16 µm, not 7 µm, because neighbouring plates wider than 0.39 µm stand 0.24 µm apart (M5.e), and the array with its dummy ring takes about 11500 µm². With the core's channels the integrator comes to about 23200 µm² against the 20000 µm² stretch row.
     - medium
     - The budget uses the 7.16 µm pitch, and the area row stays a stretch row with its figure until the devices and routing are compacted under the capacitors.
     - fia_caps is drawn at 7.16 µm and signoff reports its area, 14065 µm² with two C_SNC units (``doc/fia_caps.md``). The project's layout check measures M5.e and the other wide-line space rules, which the kit's DRC deck does not find. The SG13G2 fia_core with its capacitors over the devices measures 17492 µm², against 34788 µm² with the same sizes in the row-and-channel floorplan. The stretch row area waits for the integrator layout (``open:ihp:stretch:area``).
   * - 13
     - fia_caps held to the whole ratio budget
     - The integrator adds up to 0.1 fF of routed coupling on C_SNC (0.2%), and wiring capacitance stays fixed while cap_cmim falls to 0.9 of nominal at bcs, so an array at +0.40% reads +0.60 to +0.67% in the integrator.
     - medium
     - fia_caps has its own rows caps_ratio_snc and caps_ratio_gain at ±0.25% on all three corners.
     - caps_ratio_snc and caps_ratio_gain in ``signoff/fia_ihp.toml`` pass on the extracted fia_caps with two C_SNC units as transcapacitances: −0.067 to −0.081% and +0.022 to +0.027% over tt, ss_cold and ff_hot (``doc/fia_caps.md``). In the integrator's phases the array of commit 2548079 misses the specification's ratio rows. ratio_snc and ratio_gain on the laid-out integrator are open (``fia_ihp:spec:ratio_snc``, ``fia_ihp:spec:ratio_gain``).

   * - 14
     - An infeasible default spec would stop CI before signoff
     - The SKY130 default's cheapest design that meets the gain drew 17.7 µA at ff_hot against 15 µA. A ``size`` that exits non-zero on it stops ``make`` in its build stage, SG13G2 included.
     - high
     - ``size`` writes its best design with the missed figures marked and exits 0.
     - ``python -m cirfloat size`` names the binding check with its best value and target, lists the other misses and exits 0, and ``size --strict`` exits 3 (``tests/test_size_command.py``, one infeasible spec each of gain, supply and noise). The SKY130 supply row stands in ``signoff/pending`` (``fia_sky130:spec:supply_current``).
   * - 15
     - The loop row is not A_eff
     - For a finite-gain integrator g/(1 − p) = A·C_S/C_X, so A_eff = 193 gives 42.8 dB and the engine's 41 dB A_eff target predicts 38.1 to 38.8 dB for the loop.
     - medium
     - The transfer bench and the project's own row loop_dc_gain (≥ 40 dB at every corner). The engine predicts p, g and g/(1 − p) with C_X, including C_I in series with the output load and the charge the FIA output pushes back through C_gd.
     - loop_dc_gain in ``signoff/fia_ihp.toml``, met on the schematic at 41.07, 40.55 and 42.47 dB (``fia_ihp:spec:loop_dc_gain`` until the layout exists). ``transfer_check`` reads the pole from a decay and g from one step (0.99564 and 0.4966 against 0.99561 and 0.49644 from the fit at tt). The engine's finite-gain prediction reads 36.0 to 36.6 dB and stands as a listed miss in ``make agreement`` (``doc/engine.md``).
   * - 16
     - SNC closure used C_S where the cancellation needs C_X
     - C_SNC = C_S/A_OP gives a product of C_S/C_X, 0.63 at tt and ff_hot on the schematic.
     - medium
     - C_SNC = C_X/A_OP after the search, with A_OP at the geometric mean of the corners, and the PH_SNC window moved where whole units miss by more than 15%, never C_RES.
     - ``cirfloat/sizing/snc.py`` (``close_snc``) and its unit cases in ``tests/test_sizing.py``. Two units on SG13G2, 5% from C_X/A_OP; snc.product 1.13, 1.04 and 1.17 on the schematic. On SKY130 one unit misses by 27% and no window reaches two, which the sheet reports as a missed check.
   * - 17
     - The transfer fit can be fooled by its input
     - An alternating ±80 mV input gives a condition number of about 1900, and with 10 µV of reading error the DC gain spreads from 32 to 57 dB, with p ≥ 1 in a tenth of the draws.
     - medium
     - The input walks the output across ±0.2 V in both directions, and the figure fails when its standard error exceeds 0.5 dB or p ≥ 1, never through an absolute value.
     - ``cirfloat/transfer.py`` and ``tests/test_transfer.py``: known p and g recovered within 1e-4, a swapped sign of g, p ≥ 1 and p = 1, the standard error just over and just under 0.5 dB, too few cycles, the alternating input refused, garbled and missing files. The bench's condition number is 1.16.
   * - 18
     - The CI budget does not close with the second kit
     - nmos_half_width runs its 120 offset transients on one core, about 20 minutes, and both kits one after the other came to about 60 minutes on 8 cores.
     - medium
     - The configurations run side by side in ``make test``, and the offset bench's per-sample cost is cut.
     - The offset bench starts from a set operating point and limits its step to 50 ns: 7.0 s a sample at tt against 13.1 s, with the 40 samples' vos_mv and vos_snc_mv within 0.08 mV. The stage times of each CI run are printed. The extracted per-sample cost waits for the integrator layout.
   * - 19
     - The closed-loop model as first written reads more than 2 times high at ss_cold
     - With β1 = 0.62, A_OP1 = 12.7 and gm/gds = 49.8, exp(−β·A_OP) + 1/(β·A_i) gives an equivalent A1 of 47.7 where the long form measured 17.0.
     - high
     - Each phase is modelled with the amplifier's settling, its floor and the switch network together, at each corner's own bias at each output state.
     - ``cirfloat/sizing/loop.py`` integrates one half of the network (summing node, gates, FIA output, integrator output, C_CLS, C_SNC, C_S bottom plate) through PH_A1, the gap and PH_A2 with the FIA's gm, gds, C_gg and C_gd along the drained reservoir at each output level. ``tests/test_loop.py`` holds A1 within 1.2 of the schematic at three corners and three states (``tests/cases/loop/phase_errors.yaml``), and A_eff within 1.5 except ss_cold at state 0, a listed miss. ``make agreement`` holds cls_gain per state and the three transfer figures. The reservoirs were not cut.
   * - 20
     - An own-size C_SNC unit on SKY130 breaks both ratio rows at the cap corners
     - cap_mim_m3_1's perimeter term moves a 69 fF square against 4.85 µm C_S units by −0.4% and +0.6% between cap corners.
     - high
     - C_SNC is built from whole units of a common unit on SKY130.
     - Open. The SKY130 array is not built yet (``open:layout:common_centroid``); the SKY130 capacitor array issue will run caps_ratio at three corners.
   * - 21
     - Quiet wiring under C_C still loads the summing node
     - The Metal5 bottom plate of C_C is X; Metal4 straps under a third of it add about 85 fF per half.
     - medium
     - No Metal4 under C_C, the bottom plate counted in C_X, and a budget for the extracted C_X.
     - The router keeps Metal4 and every net but quiet ones out from under C_C (``tests/test_stacked.py``). The loop model puts the bottom plates on X with Magic's field coefficient (7.136 aF/µm² for Metal5, 12.37 for met3), 19 fF per half on SG13G2. The extracted C_X budget and loop_dc_gain after extraction wait for the integrator layout.
   * - 22
     - On 2 cores CI is over budget before any extraction
     - The offset cut leaves about 65 minutes against 60 on 2 cores.
     - medium
     - The 2-core budget is recounted with a measured 2-core run when a chain is added.
     - Open. A 2-core run of the issue 15 landing took 3910 s. The offset_snc split is not made yet.
   * - 23
     - The array's ratio bench hides the switched plates
     - caps_ratio grounds every other plate, so the coupling of the C_CLS top plates to X reads as ground capacitance, while every integrator row runs on the schematic.
     - high
     - Open.
     - ``fia_ihp:spec:ratio_snc``, ``fia_ihp:spec:ratio_gain``

The same findings apply to SKY130. There the signoff row core_gain is met on the extracted fia_core at every corner (25.91, 25.51 and 25.49 dB at tt, ss_cold and ff_hot), and ``make agreement`` holds it against the engine's integrated prediction (measured over predicted 0.86 to 0.93), which covers findings 2 and 5 for the core alone. The core has the split, capacitively biased gates of finding 5 on SKY130 too, where they give each input device its own bias at ss_cold (1.62 V, −40 °C), the headroom case of the plan. The output range at ff_hot and the CLS gain need the SKY130 integrator, so the other rows and every fault stand open under the ``fia_sky130`` and ``open:sky130`` keys.

Not taken
---------

The review also held that PMOS switch leakage into RP at ff_hot moves the output common mode by about 0.2 V. We did not take this, because the charge is 3.2 nA × 240 ns = 0.77 fC, not pC, which gives about 0.2 mV on 3.4 pF. The engine counts the rail switch leakage over a phase, beside the reset switch injection, in its predicted bound for cm_drift. The cm_drift row (±40 mV) is open (``fia_ihp:spec:cm_drift``).

Budgets
-------

Two budgets were recounted without being shown to fail. The supply current comes to 12 to 15 µA at ff_hot on SKY130 once the phase buffers, the phase wiring and the replica bias are counted, against the 15 µA supply_current row. The engine now predicts 14.6 µA at ff_hot on SG13G2 but 18.7 µA on SKY130, where the reservoirs alone take 11.0 µA. The area of the integrator comes closer to 18000 µm² with the capm.2b pitch, the coupling capacitors and the reservoirs, against the 20000 µm² stretch row. The budget table of the plan carries both figures. The rows are open (``fia_sky130:spec:supply_current``, ``fia_ihp:spec:supply_current``, ``open:ihp:stretch:area``, ``open:sky130:stretch:area``).
