# Long-form benches of the integrator

The long-form benches run the schematic of fia_integrator for two or three 500 ns cycles at tt, ss_cold and ff_hot and read the per-phase quantities that the sizing engine predicts but no signoff row measures. `make long` runs them through `python -m cirfloat.longform`, which writes every deck, runs each in its own folder under `build/long/CORNER/`, parses the printed values and writes `build/long/report.md` and `build/long/report.yaml`. They are not part of `make test`.

## Benches

The decks have the phase sources, the 100 fF load on each output, `.options reltol=1e-4` and `tran 1n` of the signoff benches, with the corner's models, temperature and supply added by the program. Each corner takes eight ngspice runs, which give these figures:

- fia_gain, from two runs. A +2 mV differential step in the second cycle and a −2 mV step in the third, once at 162 ns of the cycle (t1 + 2 ns) and once at 205 ns. The gain is ΔV_SNC/ΔV_X from the two cycles, as in the fia_gain bench. F is read at 164.5 ns for the early step and at 205.5 ns, the end of the input edge, for the late one.
- A1 and A2, from two runs with +40 mV and −40 mV differential sampled in the second cycle. X and F are read at 369.5 and 494.5 ns. A is F/X at the end of the phase, with F counted from the FIA's reset level. This is the static gain that gives the measured end state when it is put into the CLS gain model, e = v/(1 + βA). ΔF/ΔX within a phase would return 1/β instead.
- β1 and β2, from four more runs with the same inputs in which both plates of the phase's reservoir are tied to VCM just before the phase (251.5 to 254 ns for reservoir B, 371.5 to 374 ns for reservoir A), so the FIA draws no current in it. β is (X − X_idle)/(F − F_idle) at the end of the phase.
- The reservoir voltages RAT − RAB at 369.5 and 494.5 ns and RBT − RBB at 369.5 ns, from the second cycle of the +40 mV run.

The predictions come from the predicted sheet. The engine starts every phase on a full reservoir, so reservoir A is predicted at VDD at 370 ns. The sheet holds only end values, so the program recomputes the engine's PH_SNC trace from the device tables and the sheet's sizes and stops if it does not end within 0.1% of the sheet's a_snc. The 205 ns prediction is that trace restarted at 205 ns from the reservoir voltage it has reached there.

The cell netlist and the sheet were being edited while we ran, so the program copies both into `build/long/inputs/` at the start and all runs of one invocation include the same copy. The report gives the sha256 prefix of each.

## Results

Made by `make long` (`python -m cirfloat.longform`) on commit 787ae89, with uncommitted changes in the working tree. The schematic netlist of the run (sha256 f4706b5d853c) is the one committed in 787ae89, and the predicted sheet has sha256 7c31bad5e327. Gains are signed, in V/V, and reservoir voltages are in V.

| figure | tt predicted | tt measured | ss_cold predicted | ss_cold measured | ff_hot predicted | ff_hot measured |
|---|---|---|---|---|---|---|
| A1 | −12.44 | −29.05 | −12.71 | −31.88 | −12.38 | −27.16 |
| A2 | −24.32 | −31.92 | −25.66 | +20.33 | −23.88 | −28.51 |
| β1 | 0.6242 | 0.6424 | 0.6245 | 0.6430 | 0.6236 | 0.6409 |
| β2 | 0.3023 | 0.3332 | 0.3026 | 0.3201 | 0.3018 | 0.3225 |
| RAT − RAB at 370 ns | 1.200 | 1.200 | 1.080 | 1.080 | 1.320 | 1.320 |
| RAT − RAB at 495 ns | 0.8647 | 0.8824 | 0.8225 | 0.8440 | 0.9131 | 0.9210 |
| RBT − RBB at 370 ns | 0.8674 | 0.8856 | 0.8247 | 0.8465 | 0.9163 | 0.9251 |
| fia_gain, step at 162 ns | −17.03 | −16.99 | −17.53 | −13.07 | −16.92 | −17.17 |
| fia_gain, step at 205 ns | −5.288 | −5.627 | −5.435 | −5.497 | −5.208 | −5.459 |
| fia_gain, 162 ns less 205 ns | −11.74 | −11.36 | −12.09 | −7.571 | −11.72 | −11.72 |

The reservoirs, both feedback factors and both fia_gain readings at tt and ff_hot are within 11% of the prediction. The step at 205 ns reads 14.7 to 15.0 dB at the three corners, close to the 15.1 dB given in "Design review findings", finding 8. The engine's trace predicts the loss between the two step times to within 4% at tt and ff_hot. These runs resolve only the two step times, so they do not test how much of the gain comes in the first ns or two of PH_SNC. The engine's trace, recomputed as above, puts 1.5 V/V of the 17 in the first ns and 85% of the gain in the first 40 ns.

## Differences beyond a factor of 1.5

- A1 is 2.2 to 2.5 times the prediction at all three corners. The engine predicts A1 as the open-loop gain of a phase with its input held. We read the difference as the loop at work, because the FIA keeps integrating while X falls and its end state is then set by gm/gds at the end of the phase rather than by the integrated gain. The measured A1 follows the engine's gm/gds at the end of PH_A2 (43.7, 49.8 and 41.6) in its order over the corners, but we have not checked this reading further.
- A2 at ss_cold has the wrong sign (+20.33, ratio −0.79), so no static gain describes PH_A2 there. A diagnostic rerun of the phase decks on the same netlist with the waveforms written out, outside `make long`, shows why. When the level-shift switches change over at 376 ns of the cycle, the difference of X between the +40 mV and −40 mV runs swings to about +1.75 mV for about 1.5 ns at ss_cold, within the first 2 ns of the FIA's current. The FIA drives F against this swing and the difference ends at +0.30 mV, still creeping at 494.5 ns, where the idle runs end at −0.19 mV. At tt the swing is +1.2 mV and gone within 0.5 ns.
- The loss between the two fia_gain step times at ss_cold is 0.63 of the prediction. The 162 ns step reads −13.07 against −17.53 (0.75), while the 205 ns step agrees (1.01), so the shortfall lies in the early part of PH_SNC, which the engine's trace does not reproduce at ss_cold.

At all three corners the end error of PH_A2 is larger with the FIA live than with it idle (−74 µV against −47 µV at tt for the +40 mV run). In this netlist the FIA's own share of PH_A2 works against the level shift, and A2 as defined here reflects the FIA's end state rather than an error reduction.

## Run times

The three corners ran one after another, with two ngspice runs at a time on one thread each. The whole target took 85 s on this 8-core machine, which other jobs were using at the same time.

| corner | wall time (s) | ngspice runs | longest run (s) |
|---|---|---|---|
| tt | 24.1 | 8 | 9.5 |
| ss_cold | 30.9 | 8 | 10.1 |
| ff_hot | 25.2 | 8 | 9.0 |

## Limits

- The benches run on the schematic netlist only.
- With the reservoir tied to VCM the FIA's devices are off, so their capacitances differ from a biased FIA. These are small beside C_CLS, and β carries the difference.
- In the diagnostic rerun, A2 at tt came out the same to 0.03% at 20 mV and 40 mV, while at ss_cold it moved from 18.0 to 20.3.
