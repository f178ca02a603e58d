# cirfloat

cirfloat sizes floating-inverter-amplifier (FIA) switched-capacitor blocks and draws them on open PDKs. A cell is described once in Python (a Design), and both its SPICE netlist and its layout are written from that description. On IHP SG13G2 the layouts use the kit's SG13_dev PCells. On SKY130 (sky130A) the project draws its own transistors, MIM capacitors, taps, guard rings and vias (`doc/sky130_primitives.md`). The same generator places and wires the cells on both kits.

A YAML spec goes in (`specs/`). The sizing engine runs its own ngspice sweeps of each kit's devices, sizes the integrator and its FIA core, and writes a predicted figure sheet into a folder named after the spec (`build/integrator_ihp/predicted.yaml` for `specs/integrator_ihp.yaml`, with a readable `predicted.md` and a plot `predicted.svg`). The testbenches of the block are written from that sheet. Any spec within the accepted range can be sized this way without touching the defaults. The engine is described in `doc/engine.md`.

The first cell is the FIA core (`fia_core`, on both kits): two inverters with split, capacitively biased gates on the floating rails RP and RN, a replica bias shared by both halves, and two reservoirs with their recharge and rail switches. Its sizes come from the engine. On SG13G2 its reservoirs and C_C are placed over the device rows, and the project's own maze router wires it (`doc/router.md`), with the P and N nets routed as mirrored pairs and a coupling report of the sensitive net pairs beside the GDS. On SKY130 it is signed off with three test cells of the own primitives (`prim_nfet`, `prim_pfet`, `prim_mim`). The second is the first integrator around it (`fia_integrator`, `doc/fia_integrator.md`), with C_S, C_SNC, C_CLS and C_I as unit capacitors, its switches and its own phase logic. It exists as a schematic, and its testbenches run in signoff on that schematic until it is laid out. Its unit capacitors of both halves form the third cell, the capacitor array `fia_caps` (`doc/fia_caps.md`), drawn in common centroid with a ring of dummy units and a ptap guard ring, and signed off alone with its own ratio rows.

## Setup and test

On a fresh machine, from the repository's root:

```
make
make test
```

`make` creates a Python virtual environment in `.venv`, installs the package with its pinned dependencies, builds the device tables of both kits (`build/tables/`), sizes both specs and builds every netlist and layout under `build/`. `make test` builds everything, runs the project's layout check on every layout with guard rings (rings closed and tied, centroids of the capacitor groups and inverter pairs on their centres, and on SG13G2 the space beside wide lines that the kit's DRC deck does not find), runs the unit tests, runs `signoff run` on every configuration in `signoff/` side by side, compares every predicted figure of the core and the integrator with the signoff measurement on each kit (figures with known misses are printed as listed misses), prints the open items of `signoff/pending` and the time of each stage. CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Tools the project needs

The project expects these on PATH, with the kits under `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| ngspice | testbenches |
| KLayout, Magic, Netgen | called by signoff for DRC, extraction and LVS |
| python3 (3.11) | the generator, through the klayout Python module and IHP's PCell library |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| cirfloat/ | the spec reader, device tables, theory, sizing engine, Design description, netlist writer and layout generator |
| specs/ | the specs of the integrator on each kit |
| cells/ihp/, cells/sky130/ | generated schematic netlists, committed (`make commit-netlists` refreshes them) |
| benches/ihp/, benches/sky130/ | ngspice testbenches of the default specs, written by `python -m cirfloat benches` from the templates in cirfloat/templates/ and committed (`make commit-benches` refreshes them) |
| signoff/ | signoff configurations, the locked limits and the open-item list |
| tests/ | unit tests, with their own inputs in tests/cases/ (the sweep's specs in tests/cases/specs/) and copied files in tests/fixtures/; the planted-fault patches in tests/faults/ |
| doc/ | engineering notes |

GDS is built by make under `build/gds/` and never committed.

## Commands

```
python -m cirfloat tables --kit ihp-sg13g2
python -m cirfloat size specs/integrator_ihp.yaml
python -m cirfloat size tests/cases/specs/ihp_mid.yaml --strict
python -m cirfloat benches specs/integrator_ihp.yaml
python -m cirfloat netlist fia_core build/cells/ihp/fia_core.spice --kit ihp-sg13g2 --sizes build/integrator_ihp/predicted.yaml
python -m cirfloat layout fia_core build/gds/ihp/fia_core.gds --kit ihp-sg13g2 --sizes build/integrator_ihp/predicted.yaml
python -m cirfloat netlist fia_integrator build/cells/ihp/fia_integrator.spice --kit ihp-sg13g2
python -m cirfloat layout fia_caps build/gds/ihp/fia_caps.gds --kit ihp-sg13g2
python -m cirfloat check-layout fia_caps --kit ihp-sg13g2
python -m cirfloat layout fia_core build/gds/sky130/fia_core.gds --kit sky130A
python -m cirfloat layout prim_nfet build/gds/sky130/prim_nfet.gds --kit sky130A
python -m cirfloat picture build/gds/sky130/fia_core.gds build/views/sky130/fia_core.png --kit sky130A
signoff sim signoff/fia_ihp.toml core_gain --corner tt
signoff sim signoff/fia_ihp.toml cls_gain --corner ss_cold --schematic
signoff run signoff/fia_sky130.toml --only drc,lvs
python -m cirfloat agreement build/integrator_ihp/predicted.yaml build/signoff/fia_ihp --figure core_gain.a_op
signoff sim signoff/fia_ihp.toml transfer --corner ss_cold --schematic
python -m cirfloat transfer-fit build/signoff/fia_ihp/spec/transfer/tt/transfer.txt
make long
make sweep
```

`size` writes `build/NAME/` for `specs/NAME.yaml` (or the folder given by `--out`), and `benches` writes every testbench of the block into `build/NAME/benches/` from that sheet. `netlist`, `layout` and `check-layout` read the sheet of the kit's default spec unless `--sizes` names another. The first line of `predicted.md` says whether the spec is feasible. When no design meets it, the line names the binding figure, the best value found, its target and the spec key that sets that target, and the other missed checks follow with their values. `size` still writes that best design and exits 0, so that a default whose row is out of reach builds and stands in `signoff/pending`. `size --strict` prints the same line and exits 3 instead, and `benches` warns when it writes the decks of an infeasible sheet. A spec may set its own targets with the optional keys `supply_ua`, `cls_gain_db`, `loop_gain_db`, `fia_gain_db`, `core_gain_db`, `offset_mv` and `gain_margin_db`. Each target it leaves out is the limit of its row in the kit's signoff configuration, and the margin is 1 dB. A layout is refused, with nothing written, for a cell whose generator is not built on the kit (`fia_caps` on sky130A, `fia_integrator` on either kit).

`make sweep` sizes every spec of `tests/cases/specs/` with `--strict`, writes its netlists and testbenches, runs the generated core_gain, snc, cls_gain and transfer benches at tt on the schematic through `signoff sim` for every design, the best one of a refused spec too, and writes `build/sweep/report.md` with the sizes, predicted against measured, and each refusal with its binding figure. The committed copy is `doc/sweep.md`. `make test` runs two of these specs, one on each kit, through core_gain and transfer, and fails when a core_gain measurement differs from its prediction by more than a factor of 2 or has the other sign.

`transfer-fit` fits the closed-loop run of the transfer bench to y[n+1] = p·y[n] + g·u[n+1] + c and prints the leak, the gain error, the condition number, the standard error and dc_gain_db, which is the loop_dc_gain row. The ideal gain C_S/C_I comes from the file, which the bench writes from the sheet, and `--ideal` must agree with it. It gives no dc_gain_db when p ≥ 1, when g/(1 − p) is not positive or when the standard error exceeds 0.5 dB, but still prints the other figures and exits 0, because signoff reads no figure of a run whose script exits non-zero, and the loop row then fails on the missing dc_gain_db. It exits 2 on a missing, garbled or too short file, or one with no ideal gain (`doc/fia_integrator.md`).

`make long` runs the long-form benches of the integrator (per-phase gains, feedback factors, reservoir voltages and fia_gain at two step times) against the predicted sheet and writes `build/long/report.md`; it is not part of `make test`.

`make views` draws a picture of every layout in the kit's colours under `build/views/`. `layout fia_caps` also writes the coupling of every plate pair beside the GDS (`build/gds/ihp/fia_caps.coupling.md`), and `layout fia_core` on SG13G2 writes the router's pair results and the coupling of the core's sensitive pairs (`build/gds/ihp/fia_core.coupling.md`). A net that the router can't reach stops the layout with a message naming the net and the region of its pins, and nothing is written. `python -m cirfloat.layout.bench` times the router on the core and on growing grids. `check-layout` prints each guard ring and each group with its centroid offset, and exits 1 when a rule fails and 2 when the GDS, its top cell or the Design can't be read.

`tables` and `size` print a line for each long step. A bad spec, cell, kit or sizes file is refused with a message that names the key, and nothing is written. `agreement` exits 1 when a figure is outside its stated factor or bound and 2 when a figure or report is missing or garbled.
