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

Made by `make long` (`python -m cirfloat.longform`) on commit 97056af, with a clean working tree when the run started. The schematic netlist of the run (sha256 5e792e1c7524) is the one committed in 97056af, and the predicted sheet has sha256 f9c4d868336a. Gains are signed, in V/V, and reservoir voltages are in V.

| figure | tt predicted | tt measured | ss_cold predicted | ss_cold measured | ff_hot predicted | ff_hot measured |
|---|---|---|---|---|---|---|
| A1 | −12.44 | −29.30 | −12.71 | −17.04 | −12.38 | −27.18 |
| A2 | −24.32 | −35.60 | −25.66 | −51.48 | −23.88 | −28.84 |
| β1 | 0.6242 | 0.6424 | 0.6245 | 0.6398 | 0.6236 | 0.6409 |
| β2 | 0.3023 | 0.3290 | 0.3026 | 0.3296 | 0.3018 | 0.3273 |
| RAT − RAB at 370 ns | 1.200 | 1.200 | 1.080 | 1.080 | 1.320 | 1.320 |
| RAT − RAB at 495 ns | 0.8647 | 0.8824 | 0.8225 | 0.8441 | 0.9131 | 0.9212 |
| RBT − RBB at 370 ns | 0.8674 | 0.8855 | 0.8247 | 0.8467 | 0.9163 | 0.9250 |
| fia_gain, step at 162 ns | −17.03 | −16.37 | −17.53 | −14.47 | −16.92 | −16.92 |
| fia_gain, step at 205 ns | −5.288 | −5.595 | −5.435 | −8.194 | −5.208 | −5.457 |
| fia_gain, 162 ns less 205 ns | −11.74 | −10.78 | −12.09 | −6.278 | −11.72 | −11.47 |

The reservoirs and both feedback factors are within 9% of the prediction at every corner, and both fia_gain readings at tt and ff_hot are within 6%. The step at 205 ns reads 15.0 dB at tt and 14.7 dB at ff_hot, close to the 15.1 dB given in "Design review findings", finding 8, but 18.3 dB at ss_cold. The engine's trace predicts the loss between the two step times to within 9% at tt and 3% at ff_hot. These runs resolve only the two step times, so they do not test how much of the gain comes in the first ns or two of PH_SNC. The engine's trace, recomputed as above, puts 1.5 V/V of the 17 in the first ns and 85% of the gain in the first 40 ns.

The previous run of these benches was made on commit 787ae89. Between the two netlists the input switch was widened from 2.8 to 6.1 um, and the loop switches were narrowed back to 7 time constants (SB to VCM from 7.1 to 4.6 um, F to the output from 6.7 to 4.2 um), with the phase drivers resized to match. The summing-node reset (11.1 um) and the SNC switches (1.2 um) are unchanged. The predictions did not move. The figures that moved by more than 3% are these, and every other figure moved by 3% or less:

| figure | corner | 787ae89 | 97056af |
|---|---|---|---|
| A1 | ss_cold | −31.88 | −17.04 |
| A2 | tt | −31.92 | −35.60 |
| A2 | ss_cold | +20.33 | −51.48 |
| fia_gain, step at 162 ns | tt | −16.99 | −16.37 |
| fia_gain, step at 162 ns | ss_cold | −13.07 | −14.47 |
| fia_gain, step at 205 ns | ss_cold | −5.497 | −8.194 |
| fia_gain, 162 ns less 205 ns | tt | −11.36 | −10.78 |
| fia_gain, 162 ns less 205 ns | ss_cold | −7.571 | −6.278 |

## Differences beyond a factor of 1.5

- A1 is 2.4 times the prediction at tt and 2.2 times at ff_hot. The engine predicts A1 as the open-loop gain of a phase with its input held. We read the difference as the loop at work, because the FIA keeps integrating while X falls and its end state is then set by gm/gds at the end of the phase rather than by the integrated gain. At ss_cold A1 is now 1.34 times the prediction, down from 2.5 on 787ae89, although the engine's gm/gds at the end of PH_A2 is highest there (43.7, 49.8 and 41.6 at tt, ss_cold and ff_hot). This reading therefore does not account for A1 at ss_cold on this netlist, and we have not looked further into it.
- A2 at ss_cold is 2.0 times the prediction (−51.48), against 1.46 at tt and 1.21 at ff_hot. A2 follows the engine's gm/gds over the corners in its order. On 787ae89 A2 at ss_cold had the wrong sign (+20.33). A diagnostic rerun of the phase decks on that earlier netlist, with the waveforms written out and outside `make long`, showed the difference of X between the +40 mV and −40 mV runs swinging to about +1.75 mV for about 1.5 ns when the level-shift switches changed over at 376 ns, with the FIA driving F against it. That diagnostic has not been rerun on the 97056af netlist. Because both the input switch and the loop switches changed, these runs do not show which change restored the sign, nor whether the swing is gone.
- The step at 205 ns at ss_cold reads −8.194 against −5.435 (1.51), and the loss between the two step times there is 0.52 of the prediction. The 162 ns step reads −14.47 against −17.53 (0.83). On 787ae89 the 205 ns step agreed (1.01) and the whole shortfall lay in the early part of PH_SNC. At ss_cold the engine's trace now misses both parts of the phase.

At all three corners the end error of PH_A2 is smaller with the FIA live than with it idle (−66 µV against −163 µV at tt, −90 µV against −925 µV at ss_cold and −91 µV against −182 µV at ff_hot, for the +40 mV run). On 787ae89 it was the other way round (−74 µV against −47 µV at tt), so on this netlist the FIA's own share of PH_A2 reduces the error left by the level shift.

## Run times

The three corners ran one after another, with two ngspice runs at a time on one thread each. The whole target took 86 s on this 8-core machine, which other jobs were using at the same time.

| corner | wall time (s) | ngspice runs | longest run (s) |
|---|---|---|---|
| tt | 26.5 | 8 | 8.2 |
| ss_cold | 28.7 | 8 | 10.0 |
| ff_hot | 26.2 | 8 | 8.4 |

## Limits

- The benches run on the schematic netlist only.
- With the reservoir tied to VCM the FIA's devices are off, so their capacitances differ from a biased FIA. These are small beside C_CLS, and β carries the difference.
