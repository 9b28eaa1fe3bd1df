# Squarer/divider layout

The squarer/divider core (vintar_sqdiv) is drawn by one Magic script, layout/sqdiv.tcl, from the kit's npn13G2 cell as it stands in sg13g2_pr.gds and from the kit's cmim PCell for the VQH capacitor. Both are read into Magic with `gds readonly true`, so their layers reach the GDS unchanged. `make layout` writes build/layout/vintar_sqdiv.gds. signoff/sqdiv.toml checks it (KLayout DRC, LVS against ip/vintar_sqdiv.spice) and simulates its extracted netlist, with selft=0 added, in core_law, and signoff/vintar.toml simulates the same netlist in every whole-circuit row.

![Drawn squarer/divider core](sqdiv_layout.png)

The picture shows Activ, the emitter windows, Metal1 to Metal4, the MIM and TopMetal1. `make layout-png` redraws it from the GDS with KLayout.

## Size

| item | value |
| --- | --- |
| core | 214.5 x 95.0 um (20,385 um^2) |
| device grid | 34 columns x 13 rows, at 6.30 um (the npn13G2 substrate rings abut) by 7.05 um |
| devices | 318 npn13G2, 124 dummies, one cmim of 36.5 x 36.5 um |
| extracted wiring | 2.16 pF in all, 0.23 pF on AP and AN, 0.27 and 0.28 pF on BP and BN, 0.21 and 0.20 pF on IDENP and IDENN, 0.18 and 0.19 pF on CP and CN, 0.10 pF on LK, 38 fF between IP and IN |

## Placement

Each unit of a loop is a quad of its four devices, with Q1 and Q2 on one diagonal and Q3 and Q4 on the other. A linear gradient then adds the same to VBE1 + VBE2 as to VBE3 + VBE4, and it cancels in Isq unit by unit. Quad rows alternate between the loops in the order p n n p, so both loops share one centroid, and the quads of the lower half are turned by 180 degrees, so that every device of each loop has its centroid at the centre of the array.

The small groups sit in full rows above and below the quads, each row centred and mirror-symmetric between the loops:

| row | devices | emitter rails |
| --- | --- | --- |
| rail stack | 8 units of d1, 4 of d2 and 4 of d3 | VSSA, V1, V2 |
| Q2 collector diodes | 8 units a loop (dp, dn), in the order p n n p | CP, CN, VSSA |
| helpers, B-node clamps and sinks | 4 helpers (fp, fn), 2 clamps (cp, cn) and 1 sink (bp, bn) a loop | BP, BN, VSSA |

The rail stack and the helper row need five emitter nets together, and a row holds three, so they take separate rows.

A ring of dummies surrounds the array. The 16 leakage replicas (collector on LK, base and emitter on VSSA) take every fourth place of its top and bottom rows, placed point-symmetric about the centre, so that they lie along the array's edges like the dummies and span its width as the loop units do. They are complete npn13G2 devices, because their collector-substrate leakage must match that of the units that they cancel.

The map gives the device rows from the top. A name is the device and its loop (3p is a Q3 unit of the p loop), x is a dummy, r a leakage replica, and each quad row repeats its pattern across 16 quads. Each loop has 32 units in two quad rows, one of them turned.

```
x  x  r  x  x  x  r  x  ...  x  r  x  x  x           ring, 8 replicas
x  ... d1 d2 d1 d3 d1 d2 d1 d3 d3 d1 d2 d1 d3 d1 d2 d1 ... x   rail stack, eight dummies each side
x  ... dp dn dn dp dp dn dn dp ... dp dn dn dp ... x   Q2 collector diodes, 4 times p n n p, eight dummies each side
x  1p 3p 1p 3p ...  x   quad row 1, loop p
x  4p 2p 4p 2p ...  x
x  1n 3n 1n 3n ...  x   quad row 2, loop n
x  4n 2n 4n 2n ...  x
x  2n 4n 2n 4n ...  x   quad row 3, loop n, turned
x  3n 1n 3n 1n ...  x
x  2p 4p ...        x   quad row 4, loop p, turned
x  3p 1p ...        x
x  ... fp cp fn fp cn fn bp bn fn cn fp fn cp fp ... x   helpers, clamps and sinks, nine dummies each side
x  x  x  r  x  x  x  r  ...  x  x  r  x  x           ring, 8 replicas
```

The dummies are the kit's npn13G2 cell without its emitter window, with every terminal wired to VSSA. They keep the devices' surroundings and extract as no device at all. A dummy drawn as a complete npn13G2 with its terminals shorted would be dropped by LVS, but it stays in the extracted netlist, where it sends ngspice to gmin stepping at every operating point (the core bench at tt took 191 s with such dummies and 17 s without them). The replicas do not have this problem, because their collector is on a net of its own.

## Rails

Every net runs on straight rails drawn by the script. No router is used.

| layer | use | size |
| --- | --- | --- |
| Metal1 | strip over the substrate contacts, which sit on the npn13G2 rings between rows; straps from dummy terminals to that strip; strap from each diode's base to its collector | strip 1.24 um |
| Metal2 | stub from each collector up, and from each base down, to its rail | 0.30 um |
| Metal3 | emitter rails across each row (two or three); channel rails between rows, holding the collectors of the row below and the bases of the row above, with the VSSA rail over the substrate contacts in the middle | 0.28 um, at 0.9 um in a channel |
| Metal4 | one trunk a net at each side of the array, over the outer columns, joined to every rail of its net | 0.40 um at 0.8 um |
| Metal5, TopMetal1 | the capacitor over the top left corner; its plate drops onto the VSSA trunk, and its top plate reaches past the plate's edge to drop onto the VQH trunk | 36.5 um MIM |

The ports are labelled on Metal4 at the top ends of the left trunks:

| port | trunk from the left edge |
| --- | --- |
| VSSA | 1 |
| IP | 2 |
| IN | 3 |
| IDENP | 4 |
| IDENN | 5 |
| ISQ | 6 |
| VQH | 7 |
| VQL | 8 |
| AP | 9 |
| AN | 10 |
| LK | 11 |
| V1 | 12 |

AP, AN, LK and V1 are ports because vintar_sqaux, which is MOS and is not drawn here, returns the replicas' current into them and biases the replica collectors from V1. The internal nets CN, BN, CP, BP and V2 follow on trunks 13 to 17. The extraction is capacitance only, so the rails' resistance is not simulated.

## Simulation

The sign-off does not simulate Magic's netlist as it stands. Magic writes each npn13G2 with nx alone, so the extracted core would run with the kit's default self-heating (selft=1), while the schematic passes selft=0 because self-heating at microwatts is below 0.1 K. The reading does not move with it, but the time does. `make extracted` runs `signoff extract -D extracted= signoff/sqdiv.toml vintar_sqdiv`, which matches the layout against the schematic and writes Magic's netlist to build/extracted/vintar_sqdiv.spice, and then writes build/extracted/vintar_sqdiv_selft0.spice with selft=0 added to every npn13G2 instance and nothing else changed. The `extracted` key of vintar_sqdiv in signoff/sqdiv.toml and signoff/vintar.toml names that file, and the sign-off checks that it matches the schematic and holds Magic's capacitance. Note that the variable must be emptied for the extraction, because with the key set `signoff extract` hands back the project's file instead of Magic's, and fails where that file does not exist yet. `make` and `make test` build it after the GDS.

The sine bench at tt (200 mV rms, 500 kHz), run with ngspice directly on the previous layout side by side on this machine, shows what selft=0 saves:

| netlist | reading | error | accepted steps | transient time |
| --- | --- | --- | --- | --- |
| schematic, no wire loads | 0.39770 V | -0.57 % | 6,559 | 92 s |
| extracted, selft=1 | 0.39642 V | -0.89 % | 6,720 | 372 s |
| extracted, selft=0 | 0.39643 V | -0.89 % | 6,727 | 78 s |

The 0.32 % between the schematic and the extracted core comes from the wiring capacitance.

The committed layout at N = 32 was simulated with `signoff sim signoff/vintar.toml sine --samples 0 -j 1` at 200 mV rms, on the selft=0 netlist, beside one other ngspice run:

| corner | input | reading | error | wall time |
| --- | --- | --- | --- | --- |
| tt | 500 kHz | 0.39953 V | -0.12 % | 76 s |
| tt | 2 MHz | 0.39213 V | -1.97 % | 223 s |
| fast_hot | 2 MHz | 0.38591 V | -3.52 %, **missed** | 172 s |

The 500 kHz reading was still moving by -0.058 % between its last two windows, past the post script's 0.05 %, so it was read from the output record with a limit of 0.1 %. On the same netlist core_law (`signoff run signoff/sqdiv.toml`, core bench) holds from -1.09 to +0.27 % at tt, -1.16 to +0.18 % at slow_cold and -0.73 to +0.40 % at fast_hot, against 2 %. The core bench solves operating points only, so the wiring does not move it, and the schematic gives the same figures.

## Changing the drawing

The table at the top of layout/sqdiv.tcl decides what goes where. `kind` gives each device kind its collector, base and emitter nets, `cell` names the kinds drawn from another cell than the kit's npn13G2, `quads` gives the quads across and up (2N units in all, with an even number up), `top_rows` and `bottom_rows` give the small groups, `ring` and `filler` the dummies, and `edge_rows` the top and bottom rows of the ring. The drawing code collects each row's nets, adds the rails that they need and widens the row pitch if a channel needs more than four rails.

- To add a small group, add its kinds and a row to `top_rows` or `bottom_rows`. A row holds at most three emitter nets, and the channel between two rows holds the collectors of the lower row and the bases of the upper one, at most four nets at this pitch.
- A kind that is not shorted draws a complete npn13G2 unless `cell` names it, and LVS compares it, so it must be in the schematic.
- To change N, change `quads`, for example `{16 8}` for N = 64. The Q2 collector diodes (a quarter of N a loop) and the replicas (a quarter of the Q4 units) follow N in the schematic, so `top_rows` and `edge_rows` change with it.

The selft=0 netlist depends on the GDS and the schematic, so `make` writes it again after a change to either. A `signoff sim` run after an edit without `make` simulates the old netlist.

Magic prints "CIF error in cell vintar_sqdiv, layer PSD: parent and child disagree" for the substrate contacts on the kit cell's rings. The kit's DRC deck passes the written GDS, so the message can be ignored.
