# Own SKY130 primitives

On sky130A we draw every device ourselves in klayout.db (`cirfloat/layout/sky130_parts.py`). No kit cell or PCell is used. The rules the drawing needs are named constants in `cirfloat/layout/sky130.py`, each with the periphery rule it comes from (difftap.3, licon.11, capm.2b_a and so on). The floorplan of the cells (`cirfloat/layout/floorplan.py`) is the one that draws the SG13G2 core. It asks the kit's primitive module for its units, rings and vias, and takes its track widths and line ends from a small `Frame` per kit, so the kit difference stays in the primitive layer.

## MOS unit

A unit is one finger of sky130_fd_pr__nfet_01v8 or pfet_01v8, with W ≥ 0.42 µm and L ≥ 0.15 µm on the 5 nm grid. Sizes off the grid, below the minimum, zero or negative are refused with a message that names the value.

- The diffusion carries its own nsdm or psdm, 0.125 µm round it. The PMOS well is drawn by its guard ring and by the floorplan's nwell over the PMOS row.
- Source and drain each have a column of licons along the finger, a li1 stripe, a column of mcons and a Metal1 stripe. The terminal is a via1 at the top of the stripe, on Metal2 for NMOS. For PMOS the via stack goes on to Metal4, because the PMOS rows reach their channel on Metal4.
- Source and drain terminals sit 0.66 µm apart at least, which leaves room for two Metal4 lines (m4.1 and m4.2) and for the 0.72 µm tall Metal3 pads of the stacks (m3.6). For L = 0.15 µm this puts the contacts 0.255 µm from the gate instead of the 0.14 µm that licon.11 allows.
- The gate is contacted below the active through a 0.33 µm poly pad with an npc square, 0.42 µm below the active edge so that its li1 keeps li.3 from the source and drain stripes.

## Guard rings and taps

A ring is a closed 0.5 µm tap bar round its box, ptap (psdm) round NMOS and capacitors, ntap (nsdm) with its nwell round PMOS. li1 and Metal1 run round the whole ring, and licons and mcons sit on its centre line at a pitch of 0.5 µm or more. The side bars run the full height, so every layer overlaps at the corners. The floorplan ties each ring to VSS or VDD through a via at one corner.

## MIM unit

A unit is a sky130_fd_pr__cap_mim_m3_1 whose capm is drawn at the requested W × L (1 to 30 µm a side). The Metal3 bottom plate encloses the capm by 0.14 µm (capm.3), and via3 on a 1.5 µm grid joins the capm to the Metal4 top plate with 0.14 µm of capm round each cut (capm.4). Both plates are brought out below the plate on Metal2.

- The bottom plate leaves through a Metal3 tab and a via2 at 0.4 µm from its left side.
- The top plate leaves through a Metal4 tab at 0.4 µm from its right side, down to a Metal3 landing 1.2 µm clear of the bottom plate (capm.2b_a), then through via2.

The model of cap_mim_m3_1 has an area term only, so the engine's capacitance per unit is read from its own table run of the model.

## Vias

Each via is drawn with a pad on the metal below and above. The pad takes the tight enclosure across x and the loose one along y (for example via2: 0.04 and 0.085 µm of Metal2, 0.065 µm of Metal3), so vertical lines and stacked pads keep their spacing.

## Test cells

Three cells in `signoff/fia_sky130.toml` hold the primitives alone, so that a broken primitive fails by itself before it fails inside the core. Their Designs are in `cirfloat/cells.py` and their drawing in `cirfloat/layout/primitives.py`.

| cell | devices (W/L or side, µm) | ports |
|---|---|---|
| prim_nfet | 0.42/0.15, 1.1/0.15, 16/0.25, 0.5/1, in one ptap ring | D1 to D4, G1 to G4, S1 to S4 on Metal2, VSS on the ring's Metal1 |
| prim_pfet | 0.42/0.15, 1.7/0.15, 16/0.25, 0.5/10, in one ntap ring and nwell | D and S on Metal4, G on Metal2, VDD on the ring's Metal1 |
| prim_mim | 2, 4.85 and 19.85 µm squares | T1 to T3 and B1 to B3 on Metal2 |

The sizes are the kit minimum and the sizes of the core's switches, input units, replica and coupling capacitors.

## Results

From `signoff run signoff/fia_sky130.toml` (signoff 1.6c) on the working tree of commit 956f009.

| cell | drc (KLayout and Magic full) | lvs | extracted sizes | pex wiring | area |
|---|---|---|---|---|---|
| prim_nfet | no violation | 4 devices and 13 ports match | as drawn, each W and L | 7.1 fF | 243 µm² |
| prim_pfet | no violation | 4 devices and 13 ports match | as drawn, each W and L | 72.7 fF | 474 µm² |
| prim_mim | no violation | 3 devices and 6 ports match | w = l = 2, 4.85 and 19.85 | 51.1 fF | 740 µm² |
| fia_core | no violation | 37 devices and 17 ports match | | 1134 fF | 26549 µm² |

The core has since been sized again, with C_C = 2 pF and 3 pF reservoirs, as two squares each (`doc/fia_core.md`). On the working tree of commit cccccf7 the same run gives fia_core no violation, 41 devices and 17 ports matching, 1411 fF of wiring and 37996 µm², and the three test cells as above.

`tests/test_sky130_parts.py` draws each unit alone and measures it: the gate (diffusion and poly) at the requested W and L, the capm at the requested area, the implant round every diffusion, closed rings of tap, li1 and Metal1, the via enclosures, and the MIM landing 1.2 µm from the bottom plate. It also holds the refusals above and the kit name nokit.

The project's layout check (`python -m cirfloat check-layout CELL --kit sky130A`) reads the sky130A layers too, and `make test` runs it on fia_core, prim_nfet and prim_pfet. On the core it finds all seven rings closed and tied (three ntap on VDD, four ptap on VSS, the last round the twelve MIM units of the core as now sized) and both input pairs exactly on their common centres. prim_mim holds bare MIM units with no ring and is left out. The check joins via3 on capm to the top plate only, because via3 is also an ordinary Metal3 to Metal4 via on this kit.
