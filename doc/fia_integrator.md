# First integrator on IHP SG13G2

The integrator is a fully differential switched-capacitor stage around the FIA core. Each half samples its input on C_S with the bottom plate, holds the FIA output of PH_SNC on C_SNC, estimates and level-shifts its output on C_CLS, and integrates on C_I. The FIA core (`doc/fia_core.md`) is part of the cell, with its summing nodes on XP and XN and its outputs on FP and FN. Every capacitor of the array is one cap_cmim unit of 5.72 um (49.99 fF at tt), and every switch is a transmission gate whose width the sizing engine chose.

The cell is described in `cirfloat/cells.py` (`fia_integrator`) with the sizes of the engine's sheet (`sizes: core:` and `sizes: integrator:` of `build/integrator_ihp/predicted.yaml`). The schematic `cells/ihp/fia_integrator.spice` is generated (`make commit-netlists`) and signoff's [[rebuilt]] check holds it equal to the one that make builds. The cell has no layout yet.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| INP, INN | input | differential input, common mode VCM, settled by the start of PH_S (a step late in PH_SE is sampled with an error at ss_cold) |
| VCM | input | common-mode reference, VDD/2 |
| OUTP, OUTN | output | integrator outputs |
| PH_S, PH_SE, PH_RST, PH_SNC, PH_A1, PH_A2, PH_CHA, PH_CHB | input | clock phases, active high, full swing |

Holding PH_SNC low leaves C_SNC out of every transfer and keeps reservoir A off the rails in that window, which gives the same cell without SNC.

## Operation

The cycle is the engine's baseline of 500 ns.

| phase | high (ns) | switches closed |
|---|---|---|
| PH_S | 0 to 245 | C_S bottom plate (SB) to the input |
| PH_SE | 0 to 160 | summing node X to VCM; its falling edge is the sampling instant t1 |
| PH_RST | 0 to 155 | FIA outputs to VCM, FIA gates to VBN and VBP (in the core), C_CLS top plate to VCM |
| PH_SNC | 165 to 247 | C_SNC and C_CLS top plates to the FIA output F; reservoir A on the rails |
| PH_A1 | 255 to 370 | F to the output and to the C_CLS top plate, C_SNC top plate to X, SB to VCM; reservoir B on the rails |
| PH_A2 | 375 to 495 | C_CLS between F (bottom plate) and the output (top plate), SB to VCM; reservoir A on the rails |
| PH_CHA | 0 to 160, 250 to 370 | reservoir A recharged |
| PH_CHB | 375 to 500, 0 to 250 | reservoir B recharged |

The bottom plate of C_CLS sits on VCM whenever PH_A2 is low. Its top plate follows F during PH_SNC and PH_A1, where C_CLS loads the FIA and then holds the PH_A1 estimate, and it is reset to VCM on its own switch during PH_RST. In PH_A2 C_CLS sits between F (bottom plate) and the output (top plate). From the end of PH_A2 to the start of PH_SNC the top plate stays off F, floating until PH_RST puts it on VCM, because C_CLS still holds the output state after PH_A2 and would pull F, and with it the floating gates and X, by most of that state. The bottom plate of C_SNC is tied to VCM. Its top plate follows F during PH_SNC and is handed to the summing node of its own half during PH_A1. The inverting FIA then adds C_SNC·V_SNC to the charge of C_S, which is the polarity that cancels the sampled noise. C_I sits between X and the output for the whole cycle, and X is reset to VCM with the FIA gates during PH_SE.

At the end of PH_A2 the output lets go first. The level-shift switch on the output opens on the buffered A2_T, while the reservoir, the C_S bottom plates and the bottom of C_CLS let go one gate later, so that the charge held on the output is the settled one of the loop.

## Phase logic

Each port phase drives an inverter pair inside the cell, which gives the complement (NAME_B) and a buffered true phase (NAME_T) for the transmission gates. Four phases are made from others by a NOR and an inverter:

| phase | OR of | drives |
|---|---|---|
| RA | PH_SNC, A2_T | rail switches of reservoir A |
| INT | PH_A1, A2_T | SB to VCM |
| LS | PH_A2, A2_T | the bottom plate of C_CLS on F; its complement puts it on VCM |
| EST | PH_SNC, PH_A1 | the top plate of C_CLS on F |

A2_T falls after the output's own level-shift switch has opened, so RA, INT and LS fall one gate later. LS also rises with PH_A2, ahead of A2_T, so the bottom plate of C_CLS is on F before its top plate meets the output. Every driver is sized for a fanout of 4 on the gates that it drives, the NOR inputs included.

## Devices

The core keeps the sizes of its own sheet (`doc/fia_core.md`): 20/0.4 um inputs, C_C = 2 pF on each gate and 3.5 pF reservoirs. The integrator adds per half:

| device | W/L (um) or units | sized for |
|---|---|---|
| C_S | 20 units | the spec's 1 pF |
| C_SNC | 2 units | C_SNC·A_OP = C_X, with A_OP at the geometric mean of the corners (1.90 units) |
| C_CLS | 16 units | cls_gain with margin at every corner, with C_C and C_RES |
| C_I | 40 units | C_S/C_I = 0.5 |
| input switch (SB to IN) | 6.1/0.13 | 14 time constants of C_S before PH_SE falls |
| summing-node reset (X to VCM) | 15.4/0.13 | 14 time constants of C_S, both C_C and the output in PH_SE |
| SB to VCM | 4.6/0.13 | 7 time constants of C_S in PH_A1 |
| SNC switches | 2.0/0.13 | 14 time constants of C_SNC in PH_SNC |
| F to the output | 4.2/0.13 | 7 time constants of the PH_A1 load |
| C_CLS top plate to F, bottom plate to VCM | 9.1/0.13 | 14 time constants of C_CLS in PH_A1, through both in series |
| C_CLS top plate to VCM | 5.2/0.13 | 7 time constants of C_CLS in PH_RST, in series with the bottom switch |
| C_CLS level-shift switches | 2.7/0.13 | 4 time constants of C_CLS in PH_A2 |

All switch lengths are the kit's shortest. The counts come from the schematic at ss_cold:

- With 7 time constants on the summing-node reset the integrator measured 30 dB of cls_gain, because the summing node settles together with the floating gates through their own switches.
- The charge of C_S is fixed when PH_SE falls, and whatever the bottom plate still moves after that reaches the output through SNC. With the input switch settled over PH_S instead, a_eff changed sign at ss_cold.
- Loop switches at 14 time constants raised cls_gain at ss_cold from 45 to 54 dB, but the supply at ff_hot from 13.3 to 14.3 uA before any wiring, so they keep 7.
- C_CLS takes its estimate while F still moves at the end of PH_A1, so it lags by R·C·dV/dt, and the lag is left for PH_A2 to make up. With the top switch of that path at 7 time constants the loop gain read 37.8 dB at ss_cold, and 40.1 dB with both at 14.
- The level-shift switches inject a share of their channel charge that follows the output state onto the held output. At 4 time constants instead of 7 the loop gain rose by 0.7 dB at ss_cold.

## Benches

The benches in `benches/ihp/` are short forms of two to 24 cycles with a 100 fF load on each output. Each prints the figure names of its rows, and signoff runs them on the schematic at tt, ss_cold and ff_hot until the cell is laid out.

| bench | figures | measured as |
|---|---|---|
| fia_gain | a_op_db, a_op | a ±2 mV differential step at t1 + 2 ns in two cycles; ΔV_SNC over ΔV_X at the end of PH_SNC |
| snc | product | the same steps, which reach the output only through C_SNC; (C_I/C_S)·ΔV_out/Δin |
| cls_gain | a_eff_db, a_eff | the output walked to vstate − 20 mV, held for a cycle and stepped by 40 mV; ΔV_out over ΔV_X at the end of PH_A2 |
| offset | vos_mv, vos_snc_mv | drift at zero input over one cycle over the gain of a 10 mV step, with PH_SNC low in cycles 1 to 3 and running in 4 and 5 |
| ratio | snc_error_pct, gain_error_pct | AC transcapacitances at 3 kHz with the switches held by the phase ports, each half printed |
| cm_drift | dvcm_mv | output common mode at the end of PH_A2 less at the start of PH_A1, with the output at 0.2 V |
| supply | idd_ua | average VDD current over cycles 3 to 10 with ±0.1 V inputs in turn |
| transfer | dc_gain_db, gain_error_pct, leak_pct, edge_top_mv, edge_bottom_mv | closed-loop cycles whose input walks the output to +0.2 V, down to −0.2 V and back, 22 on the default and more where the predicted leak needs them; the fit of `python -m cirfloat transfer-fit` (below) |
| transfer_check | pole, leak_pct, g | the decay of a held state of each sign over five cycles at zero input, and one 80 mV step |

The offset bench runs once for each of 40 mismatch samples at three corners, and a planted fault runs those 120 transients again on one core, so its cost per sample was cut. It starts from a set operating point instead of ngspice's transient fallback, limits the time step to 50 ns so that the error control puts the points on the clock edges, and ends after its last reading. On the schematic of commit 3731442 a sample took 7.0 s at tt instead of 13.1 s (mean of 40, three runs at a time on this machine), and 5.9 s at ss_cold and ff_hot instead of 10.2 and 9.3 s. The 40 samples' vos_mv and vos_snc_mv at tt moved by 0.078 and 0.051 mV at most, and against a run at reltol = 1e-6 the new deck is the closer of the two (0.025 against 0.071 mV). The KLU solver gave no gain here, because the solver takes about 6% of the run and device evaluation 90%.

Every output state is read at 494 ns of a cycle, before PH_A2 falls at 495 ns. Only the two edge figures of the transfer bench read across that edge on purpose, 5 ns later. Each transient bench sets the SNC capacitors to VCM at the start with the outputs, because they float there and the operating point otherwise takes ngspice's transient fallback.

The transfer bench writes the input and the output of every cycle to `transfer.txt` in its run folder, and its post script fits y[n+1] = p·y[n] + g·u[n+1] + c by least squares (`cirfloat/transfer.py`). It prints the leak 100·(1 − p), the gain error 100·(1 − g/(C_S/C_I)) with the ideal gain that the bench writes into `transfer.txt`, the condition number of the fit with its columns scaled to unit length, the standard error of the DC gain, and then dc_gain_db = 20·log10(g/(1 − p)). It gives no dc_gain_db when p ≥ 1, when g/(1 − p) is not positive or when the standard error exceeds 0.5 dB. It still prints the other figures and exits 0, because signoff reads no figure of a run whose script exits non-zero, and the loop row then fails on its missing figure. The input steps are 40 and 80 mV in both signs, which keeps the condition number near 1.2. An input that alternates ±80 mV around one level reaches about 11000 and would let 10 uV of reading error move the DC gain by several dB.

For a finite-gain integrator g/(1 − p) = A·C_S/(C_X + C_I·C_O/(C_I + C_O)), where C_X is every capacitance on the summing node but C_I and C_O the output load. The output follows the summing-node reset through C_I against C_O, so the row asks for A_eff of about 100·C_X/C_S before any leak from outside the amplifier.

The ratio bench reaches C_S from INP with X on VCM, C_I from OUTP with X on VCM, and C_S + C_SNC from VCM with PH_A1, PH_SNC and PH_A2 all high, which ties X, C_SNC, both plates of C_CLS and F to OUTP. A lower frequency lets the leakage of open switches into the reading, and a higher one the resistance of the SNC switches. On the schematic, where the drawn ratios are exact, it reads up to −0.13% at ss_cold and −0.031% at ff_hot, which is the bench's own error (−0.39% and −0.22% on the schematic of commit 3731442).

`make long` runs the long forms of `doc/integrator_long.md`.

## Results on the schematic

From `signoff run signoff/fia_ihp.toml --only spec` on the working tree of commit cccccf7 (the spec check on the schematic of fia_integrator).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| fia_gain (dB) | ≥ 18 | 24.43 | 23.56 | 24.68 |
| cls_gain (dB), vstate −0.2 / 0 / 0.2 | ≥ 40 | 51.3 / 51.3 / 51.2 | 48.6 / 56.4 / 49.2 | 49.8 / 50.2 / 49.9 |
| loop_dc_gain (dB) | ≥ 40 | 41.07 | 40.55 | 42.47 |
| offset (mV), mean ± 3σ of 40 | ±12 | −4.74 to 4.42 | −4.72 to 4.39 | −4.87 to 4.54 |
| ratio_snc (%) | ±0.5 | 0.007 | −0.13 | −0.005 |
| ratio_gain (%) | ±0.5 | −0.001 | 0.009 | −0.031 |
| cm_drift (mV) | ±40 | 15.6 | 7.5 | 22.5 |
| supply_current (uA) | ≤ 15 | 10.7 | 8.5 | 13.7 |
| offset_snc (mV), stretch | ±12 | −0.81 to 0.72 | −0.48 to 0.35 | −0.98 to 0.91 |
| snc_match, stretch | 0.7 to 1.3 | 1.13 | 1.04 | 1.17 |

The loop meets 40 dB with 0.55 dB to spare at ss_cold. The transfer fit reads a leak of 0.439, 0.465 and 0.374% a cycle and a gain error of 0.71, 0.92 and 0.75%, with a standard error of 0.03, 0.2 and 0.02 dB. The fit's residuals at ss_cold are up to 75 uV and follow the output state as an odd-order curve, which is where its larger error comes from.

The transfer_check bench gives the second reading at tt: the decay of a held state gives a pole of 0.99564 (leak 0.436%) and the single step g = 0.4966, against 0.99561 and 0.49644 from the fit of the same circuit.

## The loop as a whole

A closed-loop run of the integrator of commit 3731442 gave loop gains of 37.6, 33.9 and 39.2 dB, with leaks of 0.66, 1.00 and 0.54% a cycle, where the CLS gain of its cls_gain bench predicts about a third of that leak. We fitted the state of every node at every instant of the cycle against the output state that it started from, which shows where each part of the leak enters. Four mechanisms were found and each was fixed.

- The PH_A2 edge. The bottom plate of C_CLS went back to VCM and its top plate to F as PH_A2 fell, while C_CLS still held about the output state. F was pulled by 83% of the state, and through C_gd the floating gates and X followed, so the held output jumped by 4.7% of the state at tt. The top plate of C_CLS now stays off F until PH_SNC, and the output lets go before the reservoir and the sampling plates, whose opening moved the loop while it was still closed.
- The C_CLS reset. C_CLS is discharged through its top and bottom switches in series, and at ss_cold the pair left 2.3% of the state on it after PH_RST. It returned through F into C_SNC and the next PH_A1. The top plate now has its own switch to VCM, and both are sized for the pair in series.
- The C_CLS estimate. In PH_A1 C_CLS charges through the same pair, which lags F while F still moves. The lag is what PH_A2 must correct, so the pair is now sized at 14 time constants of PH_A1 instead of 7 (2.3 dB at ss_cold, with the reset fixed). The level-shift switches are narrower, at 4 time constants (0.7 dB at ss_cold).
- The summing-node capacitance. At the end of PH_A2 F still carries what the PH_A1 estimate left, about 12% of the output state, and pushes charge back into X through C_gd and C_C. This is why the loop reads like a summing node of about 2.3 pF rather than the 1.2 pF of its capacitors, and it is why C_C went to 2 pF (1 to 1.66 pF gave 1.5 dB at tt for 0.05 uA). A larger reservoir did not help: 4.5 pF instead of 3.5 pF gave no loop gain and cost 1.7 uA at ff_hot.

The SNC shortfall at ss_cold (0.14) was the C_CLS residue, which reached C_SNC through F in PH_SNC. With the reset fixed, one C_SNC unit reads 0.55 to 0.61 at every corner, which is C_SNC·A_OP/C_X with C_X of about 1.44 pF, and the engine now takes two units.

| corner | figure | before | after | predicted after |
|---|---|---|---|---|
| tt | loop dc gain (dB) | 37.55 | 41.07 | 36.12 |
| ss_cold | | 33.91 | 40.55 | 36.58 |
| ff_hot | | 39.23 | 42.47 | 35.97 |
| tt | leak (%) | 0.66 | 0.44 | 0.77 |
| ss_cold | | 1.00 | 0.46 | 0.73 |
| ff_hot | | 0.54 | 0.37 | 0.78 |
| tt | gain error (%) | 0.66 | 0.71 | 1.55 |
| ss_cold | | 1.25 | 0.92 | 1.46 |
| ff_hot | | 0.87 | 0.75 | 1.58 |
| tt | edge jump at +0.2 V / −0.2 V (mV) | +9.24 / −9.69 | +0.28 / −0.29 | |
| ss_cold | | +3.03 / −3.43 | −0.46 / +0.46 | |
| ff_hot | | +11.79 / −12.07 | +0.67 / −0.68 | |
| tt | snc.product | 0.63 | 1.13 | 1.05 |
| ss_cold | | 0.14 | 1.04 | 1.07 |
| ff_hot | | 0.64 | 1.17 | 1.04 |
| ff_hot | supply (uA) | 13.25 | 13.67 | 14.62 |

The before figures of the loop are from the first form of the transfer bench (`signoff sim signoff/fia_ihp.toml transfer --schematic` at each corner) on the schematic of commit 3731442, the edge jumps from the waveform of the same run by ngspice, and the others from `signoff run signoff/fia_ihp.toml --only spec` on that commit. The after figures are from the run above. The engine's loop prediction uses the finite-gain form of A_eff, which reads 2 to 3 times low against the cls_gain bench, so it is held as a listed miss (`doc/engine.md`).

The supply rose by 0.42 uA at ff_hot. The edge and reset fixes with the wider C_CLS switches cost about 0.95 uA, C_C of 2 pF about 0.05 uA, and the engine then took a reservoir of 3.5 pF instead of 4 pF, which gave back about 0.55 uA. The margin to the 15 uA row is 8.8%.
