# First integrator on IHP SG13G2

The integrator is a fully differential switched-capacitor stage around the FIA core. Each half samples its input on C_S with the bottom plate, holds the FIA output of PH_SNC on C_SNC, estimates and level-shifts its output on C_CLS, and integrates on C_I. The FIA core (`doc/fia_core.md`) is part of the cell, with its summing nodes on XP and XN and its outputs on FP and FN. Every capacitor is one cap_cmim unit of 5.72 um (49.99 fF at tt), and every switch is a transmission gate whose width the sizing engine chose.

The cell is described in `cirfloat/cells.py` (`fia_integrator`) with the sizes of the engine's sheet (`sizes: core:` and `sizes: integrator:` of `build/ihp/predicted.yaml`). The schematic `cells/ihp/fia_integrator.spice` is generated (`make commit-netlists`) and signoff's [[rebuilt]] check holds it equal to the one that make builds. The cell has no layout yet.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| INP, INN | input | differential input, common mode VCM |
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
| PH_RST | 0 to 155 | FIA outputs to VCM, FIA gates to VBN and VBP (in the core) |
| PH_SNC | 165 to 247 | C_SNC top plate to the FIA output F; reservoir A on the rails |
| PH_A1 | 255 to 370 | F to the output, C_SNC top plate to X, SB to VCM; reservoir B on the rails |
| PH_A2 | 375 to 495 | C_CLS between F (bottom plate) and the output (top plate), SB to VCM; reservoir A on the rails |
| PH_CHA | 0 to 160, 250 to 370 | reservoir A recharged |
| PH_CHB | 375 to 500, 0 to 250 | reservoir B recharged |

While PH_A2 is low, C_CLS sits between F and VCM, so it is reset with F during PH_RST, loads the FIA during PH_SNC and holds the estimate of PH_A1. The bottom plate of C_SNC is tied to VCM. Its top plate follows F during PH_SNC and is handed to the summing node of its own half during PH_A1. The inverting FIA then adds C_SNC·V_SNC to the charge of C_S, which is the polarity that cancels the sampled noise. C_I sits between X and the output for the whole cycle, and X is reset to VCM with the FIA gates during PH_SE.

## Phase logic

Each port phase drives an inverter pair inside the cell, which gives the complement (NAME_B) and a buffered true phase (NAME_T) for the transmission gates. Three phases are made from others by a NOR and an inverter:

| phase | OR of | drives |
|---|---|---|
| RA | PH_SNC, PH_A2 | rail switches of reservoir A |
| INT | PH_A1, PH_A2 | SB to VCM |
| LS | PH_A2, A2_T | its complement closes the C_CLS estimate switches |

LS stays high until the buffered A2_T has fallen, so the estimate switches close only after the level-shift switches have opened. Every driver is sized for a fanout of 4 on the gates that it drives, the NOR inputs included.

## Devices

The core keeps its signed-off sizes. The integrator adds per half:

| device | W/L (um) or units | sized for |
|---|---|---|
| C_S | 20 units | the spec's 1 pF |
| C_SNC | 1 unit | (C_SNC/C_S)·A_OP = 1 at tt |
| C_CLS | 16 units | cls_gain with margin at every corner, with C_C and C_RES |
| C_I | 40 units | C_S/C_I = 0.5 |
| input switch (SB to IN) | 6.1/0.13 | 14 time constants of C_S before PH_SE falls |
| summing-node reset (X to VCM) | 11.1/0.13 | 14 time constants of C_S, both C_C and the output in PH_SE |
| SB to VCM | 4.6/0.13 | 7 time constants of C_S in PH_A1 |
| SNC switches | 1.2/0.13 | 14 time constants of C_SNC in PH_SNC |
| F to the output | 4.2/0.13 | 7 time constants of the PH_A1 load |
| C_CLS estimate switches | 3.2/0.13 | 7 time constants of C_CLS in PH_RST |
| C_CLS level-shift switches | 3.8/0.13 | 7 time constants of C_CLS in PH_A2 |

All switch lengths are the kit's shortest. The counts come from the schematic at ss_cold:

- With 7 time constants on the summing-node reset the integrator measured 30 dB of cls_gain, because the summing node settles together with the floating gates through their own switches.
- The charge of C_S is fixed when PH_SE falls, and whatever the bottom plate still moves after that reaches the output through SNC. With the input switch settled over PH_S instead, a_eff changed sign at ss_cold.
- Loop switches at 14 time constants raised cls_gain at ss_cold from 45 to 54 dB, but the supply at ff_hot from 13.3 to 14.3 uA before any wiring, so they keep 7.

## Benches

The benches in `benches/ihp/` are short forms of two to ten cycles with a 100 fF load on each output. Each prints the figure names of its rows, and signoff runs them on the schematic at tt, ss_cold and ff_hot until the cell is laid out.

| bench | figures | measured as |
|---|---|---|
| fia_gain | a_op_db, a_op | a ±2 mV differential step at t1 + 2 ns in two cycles; ΔV_SNC over ΔV_X at the end of PH_SNC |
| snc | product | the same steps, which reach the output only through C_SNC; (C_I/C_S)·ΔV_out/Δin |
| cls_gain | a_eff_db, a_eff | the output walked to vstate − 20 mV, held for a cycle and stepped by 40 mV; ΔV_out over ΔV_X at the end of PH_A2 |
| offset | vos_mv, vos_snc_mv | drift at zero input over one cycle over the gain of a 10 mV step, with PH_SNC low in cycles 1 to 3 and running in 4 and 5 |
| ratio | snc_error_pct, gain_error_pct | AC transcapacitances at 3 kHz with the switches held by the phase ports, each half printed |
| cm_drift | dvcm_mv | output common mode at the end of PH_A2 less at the start of PH_A1, with the output at 0.2 V |
| supply | idd_ua | average VDD current over cycles 3 to 10 with ±0.1 V inputs in turn |

The ratio bench reaches C_S from INP with X on VCM, C_I from OUTP with X on VCM, and C_S + C_SNC from VCM with PH_A1, PH_SNC and PH_A2 all high, which ties X, C_SNC, both plates of C_CLS and F to OUTP. A lower frequency lets the leakage of open switches into the reading, and a higher one the resistance of the SNC switches. On the schematic, where the drawn ratios are exact, it reads up to −0.39% at ss_cold and −0.22% at ff_hot, which is the bench's own error.

`make long` runs the long forms of `doc/integrator_long.md`.

## Results on the schematic

From `signoff run signoff/fia_ihp.toml` on commit 97056af (the spec check on the schematic of fia_integrator), SIGNOFF OPEN.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| fia_gain (dB) | ≥ 18 | 24.28 | 23.21 | 24.57 |
| cls_gain (dB), vstate −0.2 / 0 / 0.2 | ≥ 40 | 48.9 / 49.6 / 49.2 | 45.7 / 47.2 / 46.3 | 46.5 / 46.8 / 46.8 |
| offset (mV), mean ± 3σ of 40 | ±12 | −4.77 to 4.41 | −4.75 to 4.42 | −4.92 to 4.57 |
| ratio_snc (%) | ±0.5 | −0.002 | −0.39 | −0.016 |
| ratio_gain (%) | ±0.5 | 0.000 | 0.008 | −0.22 |
| cm_drift (mV) | ±40 | 11.7 | 15.3 | 16.5 |
| supply_current (uA) | ≤ 15 | 10.6 | 8.5 | 13.3 |
| offset_snc (mV), stretch, tt only | ±12 | −1.89 to 1.60 | | |
| snc_match, stretch | 0.7 to 1.3 | 0.63 | 0.14 | 0.64 |

SNC falls short at every corner and fails at ss_cold. The measured product is C_SNC·A_OP/C_X, where C_X also holds both C_C in series with the gates and C_I in series with the output load, so one unit of C_SNC gives about 0.63. At ss_cold the FIA has not settled the SNC charge at the end of PH_A1 (X is still 0.40 mV off against 0.02 mV at tt), and PH_A2 recovers only part of it.
