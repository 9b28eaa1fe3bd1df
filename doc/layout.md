# Squarer/divider layout

The squarer/divider core (vintar_sqdiv) is drawn by one Magic script, layout/sqdiv.tcl, from the kit's npn13G2 cell as it stands in sg13g2_pr.gds and from the kit's cmim PCell for the VQH capacitor. Both are read into Magic with `gds readonly true`, so their layers reach the GDS unchanged. `make layout` writes build/layout/vintar_sqdiv.gds. signoff/sqdiv.toml checks it (KLayout DRC, LVS against ip/vintar_sqdiv.spice) and simulates its extracted netlist in core_law, and signoff/vintar.toml simulates the same netlist in every whole-circuit row.

![Drawn squarer/divider core](sqdiv_layout.png)

The picture shows Activ, the emitter windows, Metal1 to Metal4, the MIM and TopMetal1. `make layout-png` redraws it from the GDS with KLayout.

## Size

| item | value |
| --- | --- |
| core | 214.6 x 144.3 um (30,975 um^2) |
| device grid | 34 columns x 20 rows, at 6.30 um (the npn13G2 substrate rings abut) by 7.05 um |
| devices | 536 npn13G2, 144 dummies, one cmim of 36.5 x 36.5 um |
| extracted wiring | 3.07 pF in all, 0.44 pF on AP and AN, 0.42 and 0.45 pF on BP and BN, 0.38 pF on IDENP and IDENN |

## Placement

Each unit of a loop is a quad of its four devices, with Q1 and Q2 on one diagonal and Q3 and Q4 on the other. A linear gradient then adds the same to VBE1 + VBE2 as to VBE3 + VBE4, and it cancels in Isq unit by unit. Quad rows alternate between the loops in the order p n n p, so both loops share one centroid, and the quads of the lower half are turned by 180 degrees, so that every device of each loop has its centroid at the centre of the array. The rail stack (d1 to d3) fills the top row and the helpers and node-B sinks fill the bottom row, each centred and mirror-symmetric. A ring of dummies surrounds the array.

The map gives the device rows from the top. A name is the device and its loop (3p is a Q3 unit of the p loop), x is a dummy, and each row repeats its pattern across 16 quads.

```
x  x  x  x  ...                           x   dummy ring
x  ... d1 d2 d3 d1 d2 d3 d3 d2 d1 d3 d2 d1 ... x   rail stack, ten dummies each side
x  1p 3p 1p 3p ...  x   quad row 1, loop p
x  4p 2p 4p 2p ...  x
x  1n 3n 1n 3n ...  x   quad row 2, loop n
x  4n 2n 4n 2n ...  x
x  1n 3n ...        x   quad row 3, loop n
x  4n 2n ...        x
x  1p 3p ...        x   quad row 4, loop p
x  4p 2p ...        x
x  2p 4p 2p 4p ...  x   quad row 5, loop p, turned
x  3p 1p 3p 1p ...  x
x  2n 4n ...        x   quad rows 6 and 7, loop n, turned
x  3n 1n ...        x
x  2p 4p ...        x   quad row 8, loop p, turned
x  3p 1p ...        x
x  ... fp fn bn fp fn bp bp fn fp bn fn fp ... x   helpers and node-B sinks
x  x  x  x  ...                           x   dummy ring
```

The dummies are the kit's npn13G2 cell without its emitter window, with every terminal wired to VSSA. They keep the devices' surroundings and extract as no device at all. A dummy drawn as a complete npn13G2 with its terminals shorted would be dropped by LVS, but it stays in the extracted netlist, where it sends ngspice to gmin stepping at every operating point (the core bench at tt took 191 s with such dummies and 17 s without them).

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

The internal nets AN, AP, BN, BP, V1 and V2 follow on trunks 9 to 14. The extraction is capacitance only, so the rails' resistance is not simulated.

## Simulation

Magic writes each npn13G2 of the extracted netlist with nx alone, so the extracted core runs with the kit's default self-heating (selft=1), while the schematic passes selft=0. The reading does not move with it, but the time does. For the sine bench at tt (200 mV rms, 500 kHz) run with ngspice directly, side by side on this machine:

| netlist | reading | error | accepted steps | transient time |
| --- | --- | --- | --- | --- |
| schematic, no wire loads | 0.39770 V | -0.57 % | 6,559 | 92 s |
| extracted, as signed off | 0.39642 V | -0.89 % | 6,720 | 372 s |
| extracted, selft=0 added by hand | 0.39643 V | -0.89 % | 6,727 | 78 s |

The 0.32 % between the schematic and the extracted core comes from the wiring capacitance.

These runs used an extraction from before the emitter rails were last reordered, with 10 fF less wiring. The committed layout reads 0.39639 V (-0.90 %) in `signoff sim signoff/vintar.toml sine --corner tt --at fin=500e3 --at arms=0.2 --samples 0`, in 383 s.

## Changing the drawing

The table at the top of layout/sqdiv.tcl decides what goes where. `kind` gives each device kind its collector, base and emitter nets, `cell` names the kinds drawn from another cell than the kit's npn13G2, `quads` gives the quads across and up (2N units in all, with an even number up), and `top_rows`, `bottom_rows`, `ring` and `filler` give the small groups and the dummies. The drawing code collects each row's nets, adds the rails that they need and widens the row pitch if a channel needs more than four rails.

- To give the dummy ring its own collector net (for example a leakage replica), add a kind such as `r {VRING VSSA VSSA}`, set `ring r`, and add the replicas to the schematic, since a dummy that is not shorted is compared by LVS. Such a kind draws a complete npn13G2 unless `cell` names it.
- To add a small group, add its kinds and a row to `top_rows` or `bottom_rows`. A row holds at most three emitter nets.
- To change N, change `quads`, for example `{16 16}` for N = 128.

Magic prints "CIF error in cell vintar_sqdiv, layer PSD: parent and child disagree" for the substrate contacts on the kit cell's rings. The kit's DRC deck passes the written GDS, so the message can be ignored.
