# Router

The router (`cirfloat/layout/router.py`) wires placed cells from the Design's net list on a grid over the metals under the MIM, Metal1 to Metal4 on SG13G2. It is a Lee-style maze router with an A* cost and a Manhattan guess. Every wire and via pad it draws has one width, the pad of the widest via with its end-cap enclosure, and the nodes sit at a pitch that lets two pads of different nets stand on neighbouring nodes. Spacing therefore holds between any two nets as long as they never share a node, and the search only has to keep nets off each other's nodes.

## Rules

The numbers come from the kit's own rule values, never from constants in the code. On SG13G2 the router reads `drc_rules` of the KLayout deck's `sg13g2_tech_default.json` under `$PDK_ROOT` through a small table that names the rule of each quantity.

| quantity | Metal1 | Metal2 to Metal4 | Via1 | Via2, Via3 |
|---|---|---|---|---|
| width | M1_a 0.16 | Mn_a 0.20 | V1_a 0.19 | Vn_a 0.19 |
| space | M1_b 0.18 | Mn_b 0.21 | V1_b 0.22 | Vn_b 0.22 |
| space to a wide shape | M1_e 0.22 over M1_e_w 0.3 | Mn_e 0.24 over Mn_e_w 0.39 | | |
| minimum area (µm²) | M1_d 0.09 | Mn_d 0.144 | | |
| pad past the cut | | | V1_c1 0.05 | Vn_c1 0.05 |

The pad is 0.29 µm and the pitch 0.5 µm (0.29 + 0.21). A missing file, a file that is not JSON, a missing rule or a value that is not a positive length stops the router with a message that names it. There is no table for sky130A yet, and a layout that asks for one is refused.

## Obstacles and pins

Every shape that the placed cells draw on a routing metal is an obstacle. A node whose pad, or a segment whose wire, would come closer to it than the space (the wide-metal space next to a shape wider than its threshold) is closed. A shape of a net's own may be overlapped by that net but not nearly touched, because two pieces of one net closer than the space are a DRC error as well. Device terminals and capacitor terminals are pins at their own via, which seldom falls on the grid. Each pin is reached from a node less than a pitch away through a bar of the pad width, and the placement chooses the direction in which pins snap so that bars of neighbouring terminals point away from each other.

Keepouts close a box on some metals to every net but a listed few. The core uses them to keep Metal4 and every line that moves from under the C_C plates.

## Search

Nets are routed one after another, in the order given and then by name. A net with several pins grows a tree: the pin nearest the tree is joined to it by a search that ends on any node of the tree. Each metal has a preferred direction (Metal1 and Metal3 horizontal, Metal2 and Metal4 vertical), and a step against it costs three times as much. A via costs three steps, and a step on Metal1, which the devices use for their own wiring, costs four. A net may be told to keep away from others. A step onto the track next to one of them then costs ten more, and a step two tracks away five more, because sidewall coupling still reaches there. This is how the core keeps its gate and summing nets off the tracks beside the outputs and phase lines.

A search never stacks two vias through a node with no wire on its metal, because the bare pad would be under the minimum area. A pin whose bar is under the minimum area is entered and left on its own metal until a wire has reached it. What is still under the minimum area at the end, such as the pin of a net with a single connection, grows onto a free neighbouring node.

When a net finds no path, its search runs again with the nodes of routed nets open at a cost of 40 steps. The nets on that path are taken up, the blocked net is routed, and the taken nets go to the back of the queue. Each node a net was taken up from costs five steps more for every later search, so that two nets that want the same place do not take each other up in turn. A mirrored pair in the way is taken up whole and mirrored again. The number of rip-ups is bounded (40), and past it, or when even the second search finds nothing, the router stops with a message that names the net, the pin and the region of its pins. The layout command then writes nothing.

## Mirrored pairs

A pair of nets whose pins are mirror images about the vertical axis is routed once and mirrored. The grid has a column on the axis, so every node has its mirror node. Each net's pins on the left form a tree on the left, and the mirror of that tree is the other net's tree on the right. When the mirror lands on a node that another net already holds, both trees are taken up and routed again together, with every node of the left tree allowed only where its mirror is free for the other net. If that fails too, both nets are routed alone and the pair is reported as not mirrored.

A net of a common-centroid pair has units on both sides of the axis, so it must cross the axis, and a crossing cannot be its own mirror. After the mirrored trees, each such net joins its left tree to its right tree by a search of its own. The report counts the nodes of these crossings, which are the only part of the pair that is not mirrored.

## Coupling report

The layout command writes the coupling of the sensitive net pairs beside the GDS (`build/gds/ihp/fia_core.coupling.md`). It uses the array's coupling model (`cirfloat/layout/coupling.py`) with the nominal coefficients of Magic's extraction file: area overlap less what the layers between cover, sidewall within 2 µm and fringe within 1 µm of an edge. The drawn shapes are the routed wires, the pin bars and the capacitor plates. What a capacitor gives between its own plates when drawn alone is taken off. A pair over its limit is printed as over.

| pair | limit (fF) | reason |
|---|---|---|
| plates of each capacitor | 1% of its capacitance | wiring beside the plates adds to the capacitor |
| summing node (INP, INN) to each output | 1 | feedthrough into the core's load |
| C_C bottom plate to each phase line | 0.35 | a phase edge couples into the summing node |
| C_C top plate (GNx, GPx) to each output or phase line | 0.35 | Miller charge on the floating gate; 3.5 fF of an output line cost about 6% of the gain |

## Run time

`python -m cirfloat.layout.bench` times the router on the SG13G2 core and on square areas of growing side with 0.4 two-pin nets per µm of side, placed by a seeded draw with no two pins within three pitches. Each case runs in a process of its own, so its peak memory is its own (about 78 MiB of it is the interpreter and KLayout). The table is of commit d57cbcd on the 8-core machine with nothing else running. It is a benchmark, and no test times it.

| case | area (µm) | grid nodes | nets | wall (s) | router (s) | states expanded | peak memory (MiB) |
|---|---|---|---|---|---|---|---|
| fia_core | 192 x 91 | 284832 | 22 | 13.48 | 10.73 | 431776 | 122 |
| synthetic | 25 x 25 | 10404 | 10 | 0.57 | 0.57 | 22968 | 79 |
| synthetic | 50 x 50 | 40804 | 20 | 3.76 | 3.76 | 147296 | 88 |
| synthetic | 100 x 100 | 161604 | 40 | 22.64 | 22.63 | 947150 | 129 |
| synthetic | 200 x 200 | 643204 | 80 | 119.21 | 119.19 | 5468090 | 284 |

The work grows faster than the grid. Doubling the side gives four times the nodes and twice the nets, and each net's search spans twice the distance, so the states expanded grow about six times and the time five to seven times. Memory grows with the nodes, about 0.3 KiB of lists per node. The core's wall time includes placing its devices and capacitors and the coupling report.
