# Squarer/divider layout

The squarer/divider core (vintar_sqdiv) is drawn by one Magic script, layout/sqdiv.tcl, from the kit's npn13G2 cell as it stands in sg13g2_pr.gds and from the kit's cmim PCell for the VQH capacitor. Both are read into Magic with `gds readonly true`, so their layers reach the GDS unchanged. `make layout` writes build/layout/vintar_sqdiv.gds. signoff/sqdiv.toml checks it (KLayout DRC, LVS against ip/vintar_sqdiv.spice) and simulates its extracted netlist, with selft=0 added, in core_law, and signoff/vintar.toml simulates the same netlist in every whole-circuit row.

![Drawn squarer/divider core](sqdiv_layout.png)

The picture shows Activ, the emitter windows, Metal1 to Metal4, the MIM and TopMetal1. `make layout-png` redraws it from the GDS with KLayout.

## Size

| item | value |
| --- | --- |
| core | 251.0 x 92.6 um (23,244 um^2), of which the capacitor left of the array takes about 37 um of the width |
| device grid | 34 columns x 13 rows at 6.30 um (the npn13G2 substrate rings abut), rows 6.50 to 8.39 um apart |
| devices | 318 npn13G2, 124 dummies, one cmim of 36.5 x 36.5 um |
| wiring | 1.32 pF in all, see the table under Wiring capacitance |

## Placement

Each loop has 32 units in two pairs of rows. In every column of a pair, Q1 sits right above or below its own Q2, and Q3 above or below its own Q4. The upper pairs repeat "1 3 3 1" over "2 4 4 2" across 32 columns, and the turned pairs (3 and 4) repeat "4 2 2 4" over "3 1 1 3", so each kind has one row with its units on the outer places of each group of four and one row with them on the inner places. Pairs alternate between the loops in the order p n n p. Every kind of each loop then has its centroid at the centre of the loop rows, and Q1 + Q2 see the same x^2, y^2 and xy gradients as Q3 + Q4, so linear and quadratic gradients cancel in Isq.

The lower row of each pair is rotated by 180 degrees, so both rows of a pair face their bases to the channel between them. One base rail in that channel serves Q2 and Q3 of the loop, and the two linked terminals need no rail at all: each Q1 (a diode) reaches down or up to the emitter of its Q2 through a short Metal2 link, and each Q4 base reaches its Q3 emitter the same way. The link takes the place of the device's base stub, on the other side of the column from the facing device's base stub. Each kind has 16 units upright and 16 rotated.

The script prints each kind's centroid and mean second moments about the centre of the loop rows into build/layout/sqdiv.log, and stops with an error before writing the GDS if a loop kind (1p to 4p, 1n to 4n) is more than 0.01 um off the centre in x or y, or if Q1 + Q2 and Q3 + Q4 of a loop differ in x^2, y^2 or xy by more than 0.01 um^2. With this placement every loop kind reads 0.000 um in both directions, and x^2 is 3383.57 um^2 for all eight kinds.

The small groups sit in full rows above and below the loop pairs. Their VBE is outside the translinear loops, so each loop's share sits on the side of that loop's trunks, which keeps its rails short:

| row | devices |
| --- | --- |
| rail stack | 8 units of d1, 4 of d2 and 4 of d3, centred and mirror-symmetric |
| Q2 collector diodes | 8 dp on the left, 8 dn on the right |
| helpers, B-node clamps and sinks | fp cp fp bp fp cp fp on the left, fn cn fn bn fn cn fn on the right |

A ring of dummies surrounds the array. The 16 leakage replicas (collector on LK, base and emitter on VSSA) take every fourth place of its top and bottom rows, placed point-symmetric about the centre, so that they lie along the array's edges like the dummies and span its width as the loop units do. They are complete npn13G2 devices, because their collector-substrate leakage must match that of the units that they cancel.

The map gives the device rows from the top. A name is the device and its loop (3p is a Q3 unit of the p loop), x is a dummy and r a leakage replica. Rows marked rotated are drawn turned by 180 degrees.

```
x  x  r  x  x  x  r  x  ...  x  r  x  x  x                     ring, 8 replicas
x  ... d1 d2 d1 d3 d1 d2 d1 d3 d3 d1 d2 d1 d3 d1 d2 d1 ... x   rail stack, eight dummies each side
x  ... dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn ... x   Q2 collector diodes, eight dummies each side
x  1p 3p 3p 1p  1p 3p 3p 1p ...  x                            pair 1, loop p
x  2p 4p 4p 2p  2p 4p 4p 2p ...  x                            rotated
x  1n 3n 3n 1n ...  x                                         pair 2, loop n
x  2n 4n 4n 2n ...  x                                         rotated
x  4n 2n 2n 4n ...  x                                         pair 3, loop n
x  3n 1n 1n 3n ...  x                                         rotated
x  4p 2p 2p 4p ...  x                                         pair 4, loop p
x  3p 1p 1p 3p ...  x                                         rotated
x  ... fp cp fp bp fp cp fp fn cn fn bn fn cn fn ... x         helpers, clamps and sinks, nine dummies each side
x  x  x  r  x  x  x  r  ...  x  x  r  x  x                     ring, 8 replicas
```

The dummies are the kit's npn13G2 cell with its emitter window removed (layout/cells.py), with every terminal wired to VSSA, so they are not the kit's device. They keep the devices' surroundings and extract as no device at all. A complete npn13G2 with its terminals shorted would be dropped by LVS, but it stays in the extracted netlist, where it sends ngspice into gmin stepping at every operating point: the core bench at tt took 191 s with such dummies and 17 s without them. Without its emitter the KLayout deck no longer treats the cell as an npn13G2, so layout/cells.py also widens the Metal1 around its contact bars to the general 0.05 um enclosure. The replicas do not have the gmin problem, because their collector is on a net of its own.

## Rails and trunks

Every net runs on straight rails drawn by the script. No router is used.

| layer | use | size |
| --- | --- | --- |
| Metal1 | strip over the substrate contacts, which sit on the npn13G2 rings between rows; straps from dummy terminals to that strip; strap from each diode's base to its collector | strip 1.14 to 2.13 um |
| Metal2 | stub from each collector and each non-linked base to its rail; link from each Q1 and each Q4 base to the facing emitter | 0.30 um |
| Metal3 | emitter rails along each row (one to three); channel rails between rows, at 0.9 um either side of the VSSA rail over the substrate contacts | 0.28 um |
| Metal4 | one trunk a net, on one side of the array, spanning only the rows of its own rails; VSSA on the outer lane of both sides | 0.40 um at 0.8 um |
| Metal5, TopMetal1 | the capacitor left of the array; its plate drops onto the left VSSA trunk, and a TopMetal1 strap from its top plate drops onto the VQH trunk | 36.5 um MIM |

Each rail runs from its trunk to its last contact, except VSSA, which runs across the whole array and is tapped by every column. The channels and rows hold, from the top of the array, these rails, each listed from the bottom up (a channel lists the rails below its VSSA rail, then those above it):

| row or channel | rails | pitch to the row below |
| --- | --- | --- |
| channel above the ring | LK | |
| ring | VSSA | 6.95 um |
| channel | V2, VQH / V1 | |
| rail stack | V1, VSSA, V2 | 6.95 um |
| channel | IN / IP | |
| Q2 collector diodes | CP, VSSA, CN | 6.95 um |
| channel | VQL | |
| pair 1, top row | IDENP, VSSA | 6.50 um |
| channel | BP | |
| pair 1, bottom row (rotated) | AP, VSSA | 7.40 um |
| channel | CP, ISQ / VQL | |
| pair 2, top row | IDENN, VSSA | 6.50 um |
| channel | BN | |
| pair 2, bottom row (rotated) | AN, VSSA | 7.40 um |
| channel | CN / ISQ | |
| pair 3, top row | AN, VSSA | 6.50 um |
| channel | BN | |
| pair 3, bottom row (rotated) | IDENN, VSSA | 7.40 um |
| channel | CP, VQL / ISQ | |
| pair 4, top row | AP, VSSA | 6.50 um |
| channel | BP | |
| pair 4, bottom row (rotated) | IDENP, VSSA | 8.39 um |
| channel | V2, BN, VQL / VQH, BP | |
| helpers | BP, VSSA, BN | 7.04 um |
| channel | V1, IN / LK, IP | |
| ring | VSSA | |

A line of one loop never has a line of the other loop beside it without a VSSA line between them. The script chooses the order of each channel's rails and each row's emitter rails from the bottom up so that this holds, checks the drawn Metal3 rails against it (overlapping in x, no full VSSA rail between) and stops with an error if it does not hold. The trunks keep the loops apart by side: the p loop's nets on the left, the n loop's on the right.

Each channel's pitch is the smallest that holds its rails clear of the stubs' Metal1-Metal2 vias, keeps the rings' Activ 0.24 um apart, and has the rings' pSD either overlapping or 0.31 um apart (pSD.b). A channel between two bases (inside a pair) therefore takes 6.50 um, one between two collectors 7.40 um, and the channels of the loop rows are made symmetric about the middle so that the centroids hold.

The ports are labelled on Metal4 at the top ends of their trunks. The lanes count from the outer edge of each side:

| side | lanes from the edge |
| --- | --- |
| left | VSSA, V1, VQH, V2, IP, IDENP, CP, BP, AP |
| right | VSSA, LK, VQL, ISQ, IN, IDENN, CN, BN, AN |

AP, AN, LK and V1 are ports because vintar_sqaux, which is MOS and is not drawn here, returns the replicas' current into them and biases the replica collectors from V1. The extraction is capacitance only, so the rails' resistance is not simulated.

## Wiring capacitance

The wiring of both drawings, from Magic's netlist (build/extracted/vintar_sqdiv.spice, written by `make extracted`). "All" is every capacitor on the net, to VSSA and to every other net, and the coupling rows are the capacitors between the two loops' nets. The previous drawing is the one that layout/sqdiv.tcl made before this one (trunks on both sides over the whole height, every rail across the whole width, quads with Q1 and Q2 on a diagonal):

```
python3 -m vintar.layoutcap "previous drawing" build/old/vintar_sqdiv.spice "this drawing" build/extracted/vintar_sqdiv.spice
```

| item | previous drawing | this drawing |
| --- | --- | --- |
| wiring in all | 2.16 pF | 1.32 pF |
| AP, all (to VSSA) | 234.9 (108.6) fF | 115.9 (86.2) fF |
| AN, all (to VSSA) | 234.1 (108.2) fF | 111.0 (84.6) fF |
| BP, all (to VSSA) | 265.9 (115.7) fF | 137.2 (83.6) fF |
| BN, all (to VSSA) | 282.5 (117.8) fF | 130.4 (85.1) fF |
| CP, all (to VSSA) | 184.1 (86.7) fF | 117.3 (66.2) fF |
| CN, all (to VSSA) | 186.4 (81.3) fF | 74.9 (53.5) fF |
| IDENP, all (to VSSA) | 211.7 (80.7) fF | 102.2 (66.3) fF |
| IDENN, all (to VSSA) | 203.8 (79.9) fF | 94.9 (64.8) fF |
| IP, all (to VSSA) | 126.1 (54.9) fF | 53.6 (18.6) fF |
| IN, all (to VSSA) | 132.1 (44.9) fF | 42.8 (23.7) fF |
| ISQ, all (to VSSA) | 204.0 (88.0) fF | 122.9 (80.8) fF |
| VQL, all (to VSSA) | 204.7 (75.9) fF | 155.9 (84.7) fF |
| VQH, all (to VSSA) | 125.2 (45.2) fF | 74.7 (30.1) fF |
| LK, all (to VSSA) | 103.2 (36.1) fF | 74.7 (60.7) fF |
| V1, all (to VSSA) | 173.0 (66.4) fF | 100.5 (83.0) fF |
| V2, all (to VSSA) | 166.6 (91.1) fF | 99.8 (55.2) fF |
| AP-AN | 24.06 fF | 0.05 fF |
| BP-BN | 16.59 fF | 0.03 fF |
| CP-CN | 1.85 fF | 0.02 fF |
| IDENP-IDENN | 24.06 fF | 0.00 fF |
| IP-IN | 38.37 fF | 0.03 fF |
| BN-CP | 24.12 fF | 0.00 fF |
| BP-CN | 0.53 fF | 0.01 fF |
| largest between the loops | 38.37 fF (IP-IN) | 0.06 fF (CP-AN) |

The B nets keep 17 fF to their A net and 15 fF to their IDEN net, from the links and base stubs side by side in each column. CP has two rails (one in each collector channel next to a p pair) where CN has one shared by the two n pairs, so CP carries 42 fF more than CN. Both are Q2 collector nodes, outside the translinear loops.

## Core loss at idle

These runs were made with the ideal-source bench as it stood before the Q4 base-current return gained its standing current; that bench is now core_idle_ideal (benches/core_idle_ideal.sp), and the figures with the present return are in doc/core_idle.md. The bench drives two copies of the extracted core with ideal product-law class-AB currents (Iq = 70 nA) and holds Iden at the input's rms, so it shows the core's own loss of mean square. idle_sine_2mhz_pct is a sine of 8 uA rms at 2 MHz (200 mV rms on R_in), idle_crest3_pct pulses of crest factor 3 and 10 uA rms at 500 kHz. The previous drawing was run from its selft=0 netlist, kept as build/old/vintar_sqdiv_selft0.spice:

```
signoff sim signoff/sqdiv.toml core_idle --corner tt --out build/signoff/core-idle-tt
signoff sim signoff/sqdiv.toml core_idle --corner slow_cold,fast_hot -j 2 --out build/signoff/core-idle-corners
signoff sim signoff/sqdiv.toml core_idle --corner tt -D extracted=build/old/vintar_sqdiv_selft0.spice --out build/signoff/core-idle-old-tt
signoff sim signoff/sqdiv.toml core_idle --corner slow_cold,fast_hot -j 2 -D extracted=build/old/vintar_sqdiv_selft0.spice --out build/signoff/core-idle-old-corners
```

| corner | previous drawing, 2 MHz sine | this drawing, 2 MHz sine | previous drawing, crest factor 3 | this drawing, crest factor 3 |
| --- | --- | --- | --- | --- |
| tt | -2.15 % | +0.28 % | -4.32 % | -1.80 % |
| slow_cold | -1.51 % | +0.18 % | -3.76 % | -1.65 % |
| fast_hot | -2.52 % | +0.44 % | -5.14 % | -2.10 % |

The schematic core, without wire loads, reads +0.25 % at 2 MHz and -1.15 % at crest factor 3 on the same bench at tt (`signoff sim signoff/sqdiv.toml core_idle --corner tt --schematic --out build/signoff/core-idle-sch`), so the wiring now costs the core less than 0.05 % at 2 MHz against 2.4 % before, and 0.65 % at crest factor 3 against 3.2 %. What is left at crest factor 3 on the schematic is mostly Q4's base current at Isq/Iden = 9 (the architecture, Crossover and the idle floor).

The same bench with the idle current of the architecture's table (Crossover and the idle floor), at tt, ran as copies of signoff's tt deck in build/core_idle_iq/ with `.param iq` set to 5n or 200n and the ideal's floor 2 Iq^2 set to match (5e-17 and 8e-14 A^2), each run with `ngspice -b run.sp` beside a .spiceinit that loads the kit's OSDI models:

| drawing | 2 MHz sine, Iq 5 nA | same, Iq 200 nA | crest factor 3, Iq 5 nA | same, Iq 200 nA |
| --- | --- | --- | --- | --- |
| previous | -2.17 % | -2.06 % | -4.28 % | -4.10 % |
| this one | +0.27 % | +0.34 % | -1.85 % | -1.52 % |

The previous drawing's figures repeat the architecture's table within 0.1 %. The 25 mV rms case at 500 kHz needs a bench of its own and was not run.

## Sign-off

`make layout extracted` followed by `signoff run signoff/sqdiv.toml` ends SIGNOFF PASS: DRC no violation, LVS 319 devices and 12 ports matching, and core_law on the extracted core from +0.16 to +0.32 % at tt, +0.02 to +0.25 % at slow_cold and +0.08 to +0.49 % at fast_hot, against 2 %. The core bench solves operating points only, so the wiring does not move it. The planted layout fault (tests/faults/layout_swap.patch, one Q3 unit of the p loop with its emitter on the VSSA rail) is caught by LVS.

## Simulation

The sign-off does not simulate Magic's netlist as it stands. Magic writes each npn13G2 with nx alone, so the extracted core would run with the kit's default self-heating (selft=1), while the schematic passes selft=0 because self-heating at microwatts is below 0.1 K. The reading does not move with it, but the time does. `make extracted` runs `signoff extract -D extracted= signoff/sqdiv.toml vintar_sqdiv`, which matches the layout against the schematic and writes Magic's netlist to build/extracted/vintar_sqdiv.spice, and then writes build/extracted/vintar_sqdiv_selft0.spice with selft=0 added to every npn13G2 instance and nothing else changed. The `extracted` key of vintar_sqdiv in signoff/sqdiv.toml and signoff/vintar.toml names that file, and the sign-off checks that it matches the schematic and holds Magic's capacitance. Note that the variable must be emptied for the extraction, because with the key set `signoff extract` hands back the project's file instead of Magic's, and fails where that file does not exist yet. `make` and `make test` build it after the GDS.

The sine bench at tt (200 mV rms, 500 kHz), run with ngspice directly on the drawing before the previous one, shows what selft=0 saves:

| netlist | reading | error | accepted steps | transient time |
| --- | --- | --- | --- | --- |
| schematic, no wire loads | 0.39770 V | -0.57 % | 6,559 | 92 s |
| extracted, selft=1 | 0.39642 V | -0.89 % | 6,720 | 372 s |
| extracted, selft=0 | 0.39643 V | -0.89 % | 6,727 | 78 s |

The whole circuit with this drawing (extracted core, every other block from its schematic), sine bench at 200 mV rms and 2 MHz, one run at a time beside other engineers' runs:

```
signoff sim signoff/vintar.toml sine --corner tt --at fin=2e6 --at arms=0.2 --samples 0 --out build/signoff/sine-2m
signoff sim signoff/vintar.toml sine --corner fast_hot --at fin=2e6 --at arms=0.2 --samples 0 --out build/signoff/sine-2m-hot
```

| corner | reading | error, this drawing | error, previous drawing (last whole run) |
| --- | --- | --- | --- |
| tt | 0.39635 V | -0.91 % | -2.06 % |
| fast_hot | 0.39115 V | -2.21 % | -3.54 % |

Both now hold sine_err's 3 %. At fast_hot the reading still misses conformance's 2 % by 0.21 %. The core alone with ideal inputs reads +0.44 % there (core_idle above), so that loss is not in the core's wiring.

## Messages from Magic's GDS write

Magic reports "1197 problems occurred. See feedback entries." when it writes the GDS. The script saves the feedback entries to build/layout/sqdiv_feedback.tcl and prints a count of each distinct text into build/layout/sqdiv.log. There is one text:

| count | message | what it is |
| --- | --- | --- |
| 1197 | CIF error in cell vintar_sqdiv, layer PSD: parent and child disagree on CIF | Where the top cell's substrate contacts overlap the kit cell's rings, Magic compares the pSD that it would generate for the flattened area with the pSD of the cell, which it copies verbatim because the cell was read with `gds readonly true`. They differ by slivers: 345 strips 0.03 or 0.06 um wide along the column boundaries over the rings, 798 small boxes of 0.03 to 0.06 um by 0.07 to 0.1 um at their ends, and 54 bands 0.36 um high along the substrate-contact strips. |

The written GDS holds both the cell's pSD and the top cell's own, and the KLayout deck finds no violation in it, so the messages do not mark an error in the layout. A message with another text would show in the log's count.

## Changing the drawing

The table at the top of layout/sqdiv.tcl decides what goes where. `kind` gives each device kind its collector, base and emitter nets, `loop_nets` the nets of each loop, `cell` names the kinds drawn from another cell than the kit's npn13G2, `repeats`, `pairs` and `pattern` the loop rows, `top_rows` and `bottom_rows` the small groups, `ring` and `filler` the dummies, `edge_rows` the top and bottom rows of the ring, and `lanes` the trunk order on each side. The drawing code finds the links, collects each channel's and row's rails, orders them, picks each channel's pitch and checks the centroids and the loops' separation.

- To add a small group, add its kinds and a row to `top_rows` or `bottom_rows`. A row holds at most two emitter nets besides VSSA.
- A kind that is not shorted draws a complete npn13G2 unless `cell` names it, and LVS compares it, so it must be in the schematic.
- To change N, change `repeats` (2 x 4 x repeats units a loop, so 16 for N = 64). The Q2 collector diodes (a quarter of N a loop) and the replicas (a quarter of the Q4 units) follow N in the schematic, so `top_rows` and `edge_rows` change with it.
- A new net needs a lane in `lanes`, on the side of its loop.

The selft=0 netlist depends on the GDS and the schematic, so `make` writes it again after a change to either. A `signoff sim` run after an edit without `make` simulates the old netlist.
