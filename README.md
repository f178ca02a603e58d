# cirfloat

cirfloat sizes floating-inverter-amplifier (FIA) switched-capacitor blocks and draws them on open PDKs. A cell is described once in Python (a Design), and both its SPICE netlist and its layout are written from that description. Layouts use the kit's own devices (the SG13_dev PCells on IHP SG13G2), placed and wired by the project's generator.

The first cell is the FIA core on IHP SG13G2 (`fia_core`): two inverters with split, capacitively biased gates on the floating rails RP and RN, a replica bias shared by both halves, and two reservoirs with their recharge and rail switches.

## Setup and test

On a fresh machine, from the repository's root:

```
make
make test
```

`make` creates a Python virtual environment in `.venv`, installs the package with its pinned dependencies, and builds every netlist and layout under `build/`. `make test` runs the unit tests, builds everything, runs `signoff run` on every configuration in `signoff/`, prints the open items of `signoff/pending` and the time of each stage. CI runs `.ci/run`, which installs what it needs and calls `make test`.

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
| cirfloat/ | the Design description, netlist writer and layout generator |
| cells/ihp/ | generated schematic netlists, committed (`make commit-netlists` refreshes them) |
| benches/ihp/ | ngspice testbenches that signoff runs |
| signoff/ | signoff configurations, the locked limits and the open-item list |
| tests/ | unit tests |
| doc/ | engineering notes |

GDS is built by make under `build/gds/` and never committed.

## Commands

```
python -m cirfloat netlist fia_core build/cells/ihp/fia_core.spice --kit ihp-sg13g2
python -m cirfloat layout fia_core build/gds/ihp/fia_core.gds --kit ihp-sg13g2
signoff sim signoff/fia_ihp.toml core_gain --corner tt
```

A bad cell or kit name is refused with a message, and nothing is written.
