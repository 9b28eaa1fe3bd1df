# Design failures

Each entry gives what was seen, its cause and the fix. Figures come from the schematic at the corner named, in the run named.

## Operating point of the whole circuit
The transient's operating point failed ("timestep too small") with every supply and the input applied at time zero (sine bench, tt). The powered circuit has nodes that only leakage defines, and the reference's start-up is kicked by an event. Every whole-circuit bench now ramps VDDA, VDDD and the common mode from 0 V in 1 us and releases PD at 2 us, so the operating point is the trivial one at 0 V.

## Averager bias pin left open
The core and averager sat at VAVG = 0 (first core-and-averager transient, tt). The averager's bias diode was drawn on an internal node instead of the IB pin, so no current reached the mirrors. The diode is now on IB.

## Isq cascode bias too high
The nMOS cascode at the Q4 collectors was biased from two weak diodes at 2.0 V, which put the collectors at 1.3 V at tt and closer to the npn13G2 limit at slow_cold. The diodes are now 4u/2u, for about 1.5 V of gate bias.

## Fast-settle slower than tau_fast/2
After a start from zero, VAVG approached its final value with about 4.7 us instead of tau_fast/2 = 2.5 us (core and averager with ideal half-currents, tt). The post-filter's 12 pF hangs on VAVG through 160 kohm and loads it. The benches therefore hold FAST for 30 us, release it at an input zero crossing and read 10 us later.

## Beta-helper rail and the collector-forcing loop in the core
The first core drove the Q2 and Q3 bases through a helper whose collector sat on the top of a three-diode stack fed by 2 uA, and forced Iden into the Q3 collectors with a follower and sink (Qk, Qs). Three measures were tried against the idle-branch bench (core alone, 30 uA crest-factor-3 pulses at 500 kHz with Iden = 10 uA, tt):

| attempt | change | crest-factor-3 loss |
| --- | --- | --- |
| 1 | three-diode helper rail, 2 pF decoupling | -88 % |
| 2 | four-diode helper rail | -48 % |
| 3 | 1 pF, then 0.25 pF, on each Q3 collector node | +23 %, then -42 % (the forcing loop rang) |

The cause was the forcing loop: when IP jumped, Q3 drew the charge of node C out of its collector node, which only Iden fed, so the loop saturated and recovered over 60 to 80 ns of the 200 ns pulse. A plain diode in place of the helper was also tried and gave -6 % law error at Ip = 1 uA and Iden = 20 uA (Q3's base current taken out of Ip), so the helper stayed. The fix takes Iden out of node C through an nMOS mirror in the averager, puts the Q3 collectors on a rail (VQL) buffered by a wide nMOS follower, and feeds the helper rail from 6 uA with 2 pF of decoupling. The loss fell to -1.57 % (tt) and -1.40 % (fast_hot).

## Idle-branch recovery (design review R8)
The core alone, driven with the class-AB split of Iq = 70 nA and a fixed Iden equal to the input's rms, was run at 2 MHz (8 uA rms sine) and with crest-factor-3 pulses (10 uA rms at 500 kHz). The loss of the mean of Isq against (Ip^2 + In^2)/Iden was:

| corner | 2 MHz sine | crest factor 3 |
| --- | --- | --- |
| tt | -0.46 % | -1.57 % |
| fast_hot | -0.39 % | -1.40 % |

These come from the core_idle bench of the sqdiv configuration on the schematic. The sine figure meets the design review's 0.5 % allowance; the crest-factor-3 figure does not, and it alone uses most of the 1.5 % crest3_vs_sine row.

## Wake-up clock counted twice
FAST lasted 30 of the 60 hold cycles in the first wakeup run (tt). The bench's adc_bridge had an unknown band between its two thresholds, and Icarus took both 0 to X and X to 1 as rising edges. The bridge now has one threshold for both levels.

## Conveyor, first pass
The first conveyor had a loop crossover of 20 to 28 MHz, which gave a 2 MHz mean-square error of -2.8 % (tt), and its OTA output could not rise far enough to push 40 uA at fast_hot, so IN read 9 to 12 % low there. The second pass uses a folded-cascode OTA and smaller compensation: the 2 MHz error is -1.9 % (tt, conveyor alone, against its own 1 % budget) and the push side works at fast_hot. The same pass found that the power-down clamp pulled the n-well of the pull device to VSSA, which forward-biased it from X and drew 44 uA from VIN at fast_hot; the clamp now ties that node to X.

## Squarer leakage at 125 C
core_law reads +2.2 % at fast_hot at the grid corner Iden = 20 uA, Ip = In = 1 uA (core bench). The collector-substrate leakage of the 32 Q4 units adds about 2.6 nA to an ideal Isq of 100 nA. The design review states this floor as a limit below 1 uA at 125 C, but the locked grid includes the point; the row stays pending.

## Crest-factor-3 reading frozen at the release of FAST
crest3_vs_sine read -5.6 to -7.1 % at every corner in the first whole run. The conveyor kept 99.8 % of the mean square and the core 98.8 % of the ideal Isq from its real inputs, so the loss was after them. In fast-settle, eight mirror units deliver each 90 uA pulse into C_avg, so VAVG rides a sawtooth of about 0.18 V. The bench released FAST at a period boundary, the bottom of the sawtooth, and froze about 10 % of error on C_avg, which decays only with tau/2. The wave bench now releases each input's FAST where its fast-settle ripple crosses its mean, computed exactly from the waveform by vintar.stimulus, and the sine beside it at a zero crossing. The deviation became -0.88 % (tt, wave bench, shape 3). The same freezing is the second review's case C1 for the sequencer, which cannot see the input's phase.

## Wake-up bench stopped by the Icarus shim
The wakeup bench failed at every corner with "time reversal in Icarus Shim VPI" when FAST fell. ngspice rejected an analog step after Icarus had advanced, and the shim tolerates a step back of one tick of the design's time precision, which was 1 ps. The bench wrapper now has a precision of 10 ns, longer than the bench's 5 ns step.

## Collector-emitter voltage of the core
npn_vce missed its 1.6 V at every corner it was run:

| attempt | core | worst VCE |
| --- | --- | --- |
| 1 | helper on a three-diode rail, Iden forced into the Q3 collectors | Q3 1.72 V and Q2 1.58 V (tt) |
| 2 | Iden sunk from node C, Q3 on VQL, four-unit helper on VQH | helper 2.16 V and Q2 1.68 V (slow_cold), helper 1.85 V (tt) |

In the idle half-cycle the input current is below a nanoampere, less than the helper's base current for its 1.5 uA sink, so node B collapses while VQH stays at three VBE, and the helper sees the whole rail. Q2 sees its own VBE plus the helper's. A helper sink that tracks the input, or a clamp on node B, is the next step; the row stays pending.

## Conformance at 25 mV rms
conformance reads -2.34 % at 25 mV rms (tt), against 2 %, and -0.63 to -1.23 % from 50 to 500 mV rms. At Iden = 1 uA the base current of Q4, which Q3's emitter now supplies beside the sunk Iden, and the helper's sink current weigh most. Not yet mended; the row stays pending.

## Readings taken before the output settled
With a drift check on every reading (the mean of the last window against the window before, at most 0.05 % of reading), the sine bench at tt, 200 mV rms and 500 kHz moved by +0.055 % between its last two 6 us windows, and the crest-factor-3 input of the wave bench, released at the fixed time of 30 us, by +0.96 %. Both were taken on the first cut's averager, whose fast-settle mode had a gain of its own and froze the ripple present at the release. The averager now changes only its capacitance in fast-settle, and every post script fails a reading that still drifts.

## Wake-up bench cost
The wake-up bench was first built as four whole-circuit instances in one deck, their inputs started an eighth of a period apart, with the 2 MHz clock driven into the sequencer through an analog bridge. One instance alone took 2,524 accepted and 924 rejected steps in its first 6 us, against 1,001 and 296 with PD and FAST from plain sources, because every clock edge that crossed the bridge cost the solver a burst of short steps. Four instances with offset inputs also made the solver follow the zero crossings of all four, and the run at tt had not finished after 18 CPU-minutes. A second transient in the same deck after `alterparam` and `reset` did not restart the sequencer, which kept its state from the first. The clock now runs inside the logic simulator, and one instance wakes up four times in one transient, with the input's phase stepped by an eighth of its period in each power-down.

## VOUT driven while PD is asserted during power-up
With VDDA ramped in 10 us while VDDD, and with it the PD pin, stayed low, the first cut's level shifter had no defined state and the macro ran unclamped: VOUT reached 0.776 V (tt) and 3.006 V (fast_hot) under a 500 mV rms input (startup bench). A capacitor from each latch node to the rail it must power up at now sets the latch to power-down as VDDA rises, and the same run reads 0.029 V at tt. The startup and wakeup benches fail when VOUT exceeds 0.1 V before PD is released.

## Leakage cancellation in the core (design review L5 and V3)
At N = 64, core_law read +9.63 % at fast_hot at the grid point Iden = 20 uA, Ip = In = 1 uA (core bench, schematic). A single npn13G2 unit leaks 86 pA from collector to substrate at 125 C, nearly independent of its collector voltage, so the 128 Q4 units add 11 nA to an ideal 100 nA. The fix is 32 replica units (base and emitter on VSSA) whose collectors are held near 0.25 V by an nMOS cascode from V1. vintar_sqaux mirrors their current with 4u/4u pMOS units into ISQ (Q4), into each input (Q2 and its collector diode) and into each Q1 node. The same point now reads +0.06 % at fast_hot, and the grid holds from -1.06 % to +0.12 % there.

## Collector-emitter voltage of the core, continued
The soa bench showed that both misses happen at wake-up, not in steady state (slow_cold):

| attempt | change | worst VCE |
| --- | --- | --- |
| 3 | diode of two units from V2 to each B node, sink halved | helper 1.51 V, Q2 1.66 V (IN rises above VQH while VQH is still charging) |
| 4 | Q2 collects through a diode of 16 units (CP, CN) | 1.50 V (slow_cold), met |

In steady state the helper reached only 1.08 V. At wake-up the reference and VQH are up before the conveyor delivers Ip, so the sink pulled B to 6 mV and the helper saw 2.27 V. The clamp holds B at one VBE below V2. Q2 now sees about one VBE (0.76 to 0.91 V) because its collector sits one diode below the input node.

## Conformance at 25 mV rms, continued
With the core at N = 64 the sine bench read -3.09 % at 25 mV rms (tt). A core transient with ideal class-AB inputs (1 uA rms at 500 kHz, Iden = 1 uA) read -0.54 % against Iin^2/Iden, which includes the +0.98 % class-AB cross term, so the core lost about 1.5 % against its own inputs.

| attempt | change | core alone | sine bench, 25 mV |
| --- | --- | --- | --- |
| 1 | sink from node B tracking Ip (base on the Q1 node) | -2.11 % | not run |
| 2 | sink halved to one unit, quarter of the stack current | -0.27 % | not run |
| 3 | Q2 collector diodes | +0.84 % | -2.22 % |
| 4 | bottom stack diode of eight units, sink an eighth of the stack current | +1.17 % | -2.02 % |
| 5 | no sink | -3.57 % | not run |

The helper's base current for its sink was the largest error at Iden = 1 uA. A tracking sink and no sink both let B lag at the falling edge and stall at the rising edge. The remaining -2.0 % lies mostly outside the core, because the core now reads about +0.2 % against its own inputs. The row stays pending.

## Idle-branch recovery, continued
The core_idle bench's crest-factor-3 loss is not mainly recovery. Within each pulse the core reads 1.4 % low in steady state (tt), because Q4's base current (Isq/beta at Isq/Iden = 9) comes out of Q3's emitter beside Iden, and the rise and fall transients nearly cancel. The grid of the core bench shows the same error at Isq/Iden = 9 (Iden = 1 uA, Ip = In = 3 uA).

| attempt | change | 2 MHz sine | crest factor 3 |
| --- | --- | --- | --- |
| 1 | sink tracking Ip, clamp on B | -1.49 % | -3.05 % |
| 2 | sink halved | -0.19 % | -1.44 % |
| 3 | Q2 collector diodes | +0.44 % | -1.06 % |
| 4 | sink an eighth of the stack current | +0.58 % | -1.06 % |

These are core_idle runs at tt on the schematic. With attempt 4 the same bench reads +0.71 % and -1.50 % at fast_hot. The fix is base-current compensation of Q4 (a replica of a Q4 unit whose base current is measured and mirrored into node C, scaled by 64), which was not built. The crest-factor-3 figure stays above the 0.5 % allowance.
## Drawing the squarer/divider core
Each of these was met while layout/sqdiv.tcl was brought to a clean sign-off (signoff/sqdiv.toml, drc and lvs, and the core bench at tt).

| seen | cause | fix |
| --- | --- | --- |
| npnG2.c, 4 errors at the outer edges | substrate-tap strips that filled the gaps between rows merged with the npn13G2 rings, and the merged Activ then needed 0.2 um of pSD around it, which Magic draws only at 0.03 um | the taps are contacts on the rings themselves, with no Activ of their own |
| pSD.b, 646 errors at a row pitch of 7.15 um | the pSD of neighbouring rows left a 0.04 um gap | the row pitch stays at or below 7.10 um (pSD overlaps) or at or above 7.45 um (pSD clears by 0.31 um) |
| 1.95 pF of wiring on AP and AN, 1.6 pF on BP and BN (first extraction) | loops in a checkerboard of quads put every loop net on every row, and each diode had two rails | quad rows alternate between the loops (p n n p) and each diode's base is strapped to its collector in Metal1: 0.42 pF |
| core bench at tt took 191 s extracted against 8 s on the schematic | an npn13G2 whose collector, base and emitter share one net sends ngspice to gmin stepping at every operating point, even alone beside one diode | the dummies are the kit's cell without its emitter window, which extracts as no device: 17 s |
| CntB.h1, 864 errors on the first such dummies | without an emitter the deck no longer treats the cell as an npn13G2, so its contact bars need 0.05 um of Metal1 | layout/cells.py widens the Metal1 around the dummies' contact bars |

## Drawing the revised core
The layout drawn for the first core no longer matched the schematic once the leakage replicas, the Q2 collector diodes and the B-node clamps were added (12 ports against 8, 606 npn13G2 against 536). The table of layout/sqdiv.tcl now holds the new kinds. The rail stack and the helpers could not share a row, because together they need five emitter nets and a row holds three, so the core grew by one row to 34 x 21 places (32,488 um^2). The replicas are complete npn13G2 devices in the ring's top and bottom rows. With this layout core_law holds on the extracted core from -1.19 to +0.45 % over the three corners (`signoff run signoff/sqdiv.toml`), so the fast_hot miss of the leakage section above is closed on the drawn core as well.

## Fast-settle follower switched off with its tail
The first capacitance-only fast-settle turned the follower's tail and output stage off when FAST fell. The reading fell 1.5 % below its final value right after the release and came back with the loop's slow time constant (whole circuit, 200 mV rms at 500 kHz, tt). The pair's gates hold about 1.4 pF each, one on VAVG and one on the follower's output, and the collapse of the tail node dumped their charge onto VAVG (3 pF in fast-settle) and VHOLD. The follower now runs whenever the bias does, and a small nMOS switch after its output resistor opens at the release.

## Fast-settle follower unstable with its output open
With the output switch open in normal mode, the follower's second stage lost the load that set its gain, and the follower oscillated near 700 kHz. Its pair gate coupled this into VAVG, which then rode a 2.3 % oscillation and a slow beat of its mean (same bench, tt). A 3.6 pF Miller capacitor from the output to the first stage replaced the capacitor to ground, and the follower now settles without ringing with its switch open or closed (follower alone, 10 mV steps at 0.05, 0.4 and 1.0 V).

## Fast-settle follower input range
With the pair on its own n-well tied to the tail, the follower gave 82 mV for a 50 mV input (follower alone, tt), because the pair left its saturation region above the load diode. The n-well now sits on VDDA, which raises the pair's Vsg, and the follower's offset is 0.13 mV at 20 mV and below 0.05 mV from 50 mV to 1.0 V.

## Operating point in normal mode
The whole circuit's operating point with FAST low falls back to a transient that does not settle, since VHOLD and the follower's tail node have no DC path once the follower's output switch is open. The mismatch contribution bench therefore solves the operating point with FAST held, where the gain is the same.

## Fast-settle time constant with equal plates
With C_avg in eight equal plates and one of them on VAVG, tau_fast was 6.7 us instead of 5 us (averager alone, AC current into VAVG, tt). The follower's input gate, the conveyor's input gate and the a mirror's drain add about 1.1 pF to VAVG. The VAVG plate is now 2.0 pF, and tau_fast is 4.9 us. In normal mode the time constant is 59 us, because the post-filter's 12 pF hangs on the joined node, as it hung on VAVG before.

## Matching of the conveyor's copy mirrors
The conveyor's devices alone give 1.23 % sigma of reading (DC input through the whole loop, 10 seeds, tt, schematic, with the averager sized for matching), against the 0.35 % that its line may take. One group of devices at a time gave:

| devices with mismatch | sigma of the copied current | sigma of reading |
| --- | --- | --- |
| push copy, pMOS 20u/1u (IN) | 1.16 % | 0.58 % |
| pull copy, nMOS 8u/2u (IP) | 1.77 % | 0.89 % |
| pull copy, pMOS 20u/1u (IP) | 1.16 % | 0.58 % |
| R_in, four rppd units | 0.19 % | 0.19 % |
| OTA offset | 2.82 %, opposite on the two signs | 0.07 % |

Headroom fixes the W/L of every copy. At slow_cold and 40 uA the pMOS copies already take 1.08 V of VSG with DN 0.07 V above its floor, and the nMOS diode sits at 1.11 V, 0.24 V below X. At a fixed W/L the error falls as 1/L while the copy's pole falls as 1/L^2, so halving the error quarters the pole. The conveyor with the core as its load loses -0.59 % of rms at 2 MHz (8 uA rms, tt) as drawn. Larger copies lose more:

| attempt | copies | conveyor at 2 MHz | vi line | whole circuit, tt |
| --- | --- | --- | --- | --- |
| 1 | pMOS 40u/2u, nMOS 16u/4u | -1.73 % | not run | not run |
| 2 | pMOS 60u/3u, nMOS 24u/6u | -4.55 % | not run | not run |
| 3 | nMOS 16u/4u alone, copy cascodes in two fingers | -0.85 % | 0.89 % | 2 MHz -1.02 % (was -0.75 %), 25 mV -2.07 % (was -1.90 %) |

Attempt 3 moves the conformance reading at 25 mV past its 2 % and was not kept. The 2 MHz and 25 mV figures come from the sine bench at tt on the schematic, read from the output record because the post script found both still drifting (0.05 to 0.11 % between the last two windows). The line needs a copy scheme that does not trade area against the gate pole: a pull path with one mirror instead of two, or copies whose gates are driven from a bias of their own. Status: open.

## Large Iden sinks slow the idle branch at 2 MHz
After the Iden sinks grew from 16u/4u to 64u/16u for matching, the 200 mV rms sine at 2 MHz read -2.95 % at fast_hot (sine bench, schematic), against -2.28 % for the first cut at the same point and window. The same deck with the sinks put back to 16u/4u read -2.31 %, so the loss comes from the sinks' drain and overlap capacitance on node C, which the idle branch must recharge each half-cycle. A wider join switch (8u instead of 2u) gave back only 0.17 %. Status: open. The sinks keep their matching size, the row still holds, and the next step is a sink whose drain capacitance does not grow with its area (a cascode within node C's swing, or a smaller sink set by a matched resistor ratio).

## Wiring of the drawn core at 2 MHz
At N = 64 the sine bench at 2 MHz and 200 mV rms read -3.01 % (tt) with the extracted core against -0.63 % on the schematic. The wiring (3.50 pF in all, 0.44 pF on each A node and on each B node, counting coupling) adds to the devices' own capacitance on the loop nodes, which must recharge at every half-cycle. The core now has N = 32, which halves the device capacitance on those nodes and shrinks the array to 34 x 13 places. The wiring fell to 2.16 pF (0.23 pF on each A node, 0.27 and 0.28 pF on the B nodes, 38 fF from IP to IN against 53 fF).

| run (sine bench, 2 MHz, 200 mV rms, extracted core) | N = 64 | N = 32 |
| --- | --- | --- |
| tt | -3.01 % | -1.97 % |
| fast_hot | not run | -3.52 % |

The core_idle bench at tt isolates the core (ideal class-AB inputs with 70 nA of idle current, Iden held):

| core | 2 MHz sine | crest factor 3 |
| --- | --- | --- |
| N = 64, extracted | -2.94 % | -5.65 % |
| N = 32, schematic | +0.33 % | -0.80 % |
| N = 32, extracted | -2.04 % | -4.05 % |

On the schematic at N = 32 the same 2 MHz run reads -2.28 % at fast_hot, so the wiring costs 1.24 % there. Most of the remaining loss is still the wiring, which the idle branch must charge from its idle current before the input current reaches Q1 and Q2. The fast_hot reading at 2 MHz misses its 3 %. Status: open. Shorter loop rails (the A and B nets on fewer rows, or trunks on one side only) or a larger idle current in the conveyor are the next steps.

## Fast-settle reading above the settled one
With fast-settle by capacitance only, the reading still leaves fast-settle high and settles with tau/2 after the release, where tau is 59 us with the post-filter's 12 pF on the joined node. In a 150 us sine run (tt, 200 mV rms, 500 kHz, N = 64, schematic) VAVG itself sat at 0.4009 V in fast-settle against 0.3993 V settled, so the loop's own equilibrium in fast-settle is about 0.4 % high, not the follower's copy of it. The same run with crest-factor-3 pulses left fast-settle 3.9 % high. Three changes left the offset where it was:

| attempt | change | reading 12 us and 120 us after the release |
| --- | --- | --- |
| 1 | Iden sinks back to 16u/4u | 0.4020 V, 0.4003 V |
| 2 | averager conveyor pair and load back to 16u/2u and 4u/4u | 0.4012 V, 0.3993 V |
| 3 | 1 Mohm of rppd before the follower's input, to filter the ripple it sees | 0.4028 V, 0.3996 V |

The offset grows with the ripple on VAVG, which is eight times larger in fast-settle. Its cause was then found with ideal elements in a copy of the averager (sine bench, tt, 200 mV rms, 500 kHz, extracted core, FAST held to 40 us and the run taken to 240 us): the fast-settle level stood above the settled one by +0.41 % as drawn, +0.41 % with the Iden path replaced by a controlled source (Iden = VAVG/50 kohm), +0.48 % with the a = 1/32 mirror replaced by a controlled source, and -0.04 % with both replaced. The ripple on Iden should sit in quadrature with Ip^2, as an integrator's does; each of the two paths adds a lag at the ripple's frequency (about 50 and 70 degrees at 1 MHz, fitted to the three figures), and the mean of Ip^2/Iden then grows with the sine of the added lag. The ripple, and with it the offset, is about twelve times smaller in normal mode.

| attempt | change | fast-settle level against settled, 500 kHz | kept |
| --- | --- | --- | --- |
| 4 | 25, 50 and 75 kohm of rppd in series with the VAVG plate, a lead against the lag | VAVG in fast-settle 0.40046, 0.40069, 0.40095 V against 0.40033 V without: larger, since the lag is past 90 degrees | no |
| 5 | RC low-pass (300 kohm, 3.1 pF) between VAVG and the averager's conveyor, so that little ripple reaches Iden | -0.02 % (200 kHz: +0.46 % against +1.09 %), but the overshoot of VAVG after the release of PD (to about 1 V) then decays with tau_fast instead of about tau_fast/2, and fast-settle needs about 44 us instead of 28; with 100 kohm, +0.08 % and the same slow decay | no |
| 6 | post-filter driven by the follower's output instead of hanging on VHOLD, outside the loop as design review R5 places it | offset unchanged, but it now settles with tau/2 of 17 to 29 us over the corners instead of 32 us at tt (tau = R_avg C_avg = 40 us) | yes |
| 7 | the RC of attempt 5 driven by the follower's output, so that its capacitor does not load VAVG | the follower started late after the release of PD: VAVG rose to 2.5 V and rang, and at slow_cold the reading was still 28 % low when FAST fell | no |
| 8 | the low-pass of attempt 5 made of 3.5 Mohm and 0.3 pF (about 80 kHz with the conveyor's gate), which adds little capacitance to VAVG, and 1 Mohm before the follower's input | fast-settle level against settled: -0.04 % at 500 kHz and +0.09 % at 200 kHz (tt), +0.10 % (fast_hot) and -0.25 % (slow_cold) at 200 kHz; no overshoot after the release of PD | yes |

Attempt 8 needed the follower's input filter too: with the divisor filtered alone, VAVG's fast-settle level was right (-0.03 % at 200 kHz, tt), but the reading jumped +0.67 % at the join, because the follower, fed with the whole fast-settle ripple (8 % peak to peak at 200 kHz), held VHOLD above VAVG's mean. These runs used 134 filter units; the circuit has 140 (seven strings of twenty).

Status: mended. After the release the reading now stays within 0.12 % of its settled value from 22 us on at 200 kHz and from 10 us on at 500 kHz (tt, slow_cold and fast_hot at 200 kHz, tt at 500 kHz, runs taken to 90 us after the release), and the sine bench reads the window that ends 30 us after the release (14 us at 2 MHz). At 25 and 50 mV rms (500 kHz, tt) the reading first rises by up to 0.34 % and settles with tau/2, so those read the window that ends 74 us after the release.

## Core law at the crossing of slow MOS and fast passives
`make crossings` ran each block's shortest bench at four crossings of the specification's ranges (doc/crossings.log). Every start-up, loop and collector-emitter figure held, but the core alone read -2.02 % of law error at ss MOS with bcs rppd and cap_cmim (2.7 V, 27 C), against 2 %, at Iden = 1 uA and Ip = In = 3 uA. The error there is Q4's base current: Q3's emitter supplies Iden and the base current of the 32 Q4 units, Isq/beta, which is 2 % of law at Isq/Iden = 9 where beta falls to about 360 (hbt wcs at 27 C). Mended without a change to the drawn core: vintar_sqaux now has, for each loop, a replica of four npn13G2 units (Qr) at Q4's current density with a cascode of four more (Qm), whose base current, Isq/(8 beta), a 1:9 pMOS mirror returns into node C. `make crossings` then read core_law from +0.02 to +0.46 % at the four crossings (0.10 to 0.41 % at ss_bcs), and the largest collector-emitter voltage stayed 1.53 V (doc/crossings.log, schematic).

| attempt | return | core_law | cost where the idle branch recovers (core_idle, tt, extracted: 2 MHz, crest factor 3) | in the product |
| --- | --- | --- | --- | --- |
| 1 | four replica units a loop, 1:9 mirror | +0.02 to +0.46 % at the crossings; +0.02 to +0.49 % at the sign-off corners (last whole run, extracted) | -2.15 % and -4.32 % against -2.04 % and -4.05 % without it | yes |
| 2 | one replica unit a loop, 1:33 mirror | +0.02 to +0.48 % at the crossings; +0.02 to +0.53 % at the sign-off corners (core bench, extracted) | -2.07 % and -4.12 % | no, measured after the last whole run |

Both returns are exact for the DC law only. Their mirrors run at a few nA and cannot follow a 200 ns pulse, so within each pulse they add only capacitance on node C, about two thirds of it from the replica's collector swing. Attempt 2 costs less on the two rows that already miss (sine_err at 2 MHz and crest3_vs_sine) and is the next change to take, after a whole run.

## Wake-up reading moved inside its last window
The wakeup bench's final value moved by 0.12 to 0.24 % between its last two 4 us windows at every corner, although VOUT settled smoothly up to 84 us after each request. The input's phase, meant to step in the middle of each power-down, stepped 8 us before the request ended: in the B-source's expression `floor((time - {hold+4e-6})/{cycle})` the sum was read as time - hold + 4 us (an ngspice deck with that source alone switched at 86 us instead of 94 us). The step time is now a parameter of its own, and the same deck switches at 94 us. With the reading undisturbed and the ripple filters in place, each request now holds for 60 us instead of 90 us; at slow_cold the last 4 us window then drifts by 0.025 to 0.037 %, while the window ending 52 us after the request drifted by up to 0.116 % (windows of the first CI run's records).

## CPU time of the whole run
Beside the earlier reading (design review L4), these were tried against the 180 CPU-minutes:

| attempt | change | figure | kept |
| --- | --- | --- | --- |
| 1 | reltol 1e-3, the ngspice default, in the sine bench | 2 MHz run at tt: 24,875 accepted steps and 335 s against 27,467 and 420 s, reading moved by 0.004 %; but the 500 kHz run at tt stopped at 2.67 us, just after the release of PD, with a time step too small in a core npn13G2 | no |
| 2 | method=trap | 2 MHz run at tt: 393 s against 420 s, reading moved by 0.03 % | no |
| 3 | the ripple filters and the post-filter outside the loop (above), with each reading at a window that passes the drift check at every corner with margin | readings end 14 us after the release at 2 MHz (34 us before), 30 us at 200 and 500 kHz (58 us before) | yes |
| 4 | wake-up bench's logic precision of 25 ns, for a step of 25 ns | Icarus takes a time precision of 1, 10 or 100 units only, and 100 ns is a twentieth of the input period | no |
| 5 | steps of 1/100 of the period at 200 and 500 kHz, in the sine and wave benches | halving the step moved the sine reading by 0.035 % (200 kHz) and 0.040 % (500 kHz) and the square wave's figure by 0.03 %, against 0.02 % | no |
| 6 | wave bench: the square and the triangle read 30 us after the release at tt and fast_hot, 74 us at slow_cold only, where the join dips the reading (below) | their drift at 30 us is 0.021 % at most | yes |
| 7 | wake-up bench: the sequencer's clock run only while it has work (reset, request to READY, request's fall to power-down), against the short steps that come every 250 ns | the same 48,513 accepted steps at tt, so the short steps do not come from the clock's edges | no |
| 8 | the KLU solver (`.options klu`) in the transient benches | same readings (500 kHz, tt: -0.5150 % against -0.5145 %; 2 MHz unchanged), a 64 us wake-up deck without the sequencer 74.5 s against 91.9 s; but the loop bench's operating point and, at slow_cold, the wave bench's second transient (the triangle's deck, in the whole run) stopped with a time step too small; the same deck on the default solver, run alone, read the triangle +0.01 % against its sine | yes, except in the loop and wave benches |
| 9 | wake-up bench without d_cosim, PD and FAST from sources at the sequencer's times (one 64 us request, tt) | 8,762 accepted and 1,401 rejected steps against 12,617 and 3,225 with the sequencer acting, so the co-simulation costs about half as much again; the row asks for the sequencer acting | no |
| 10 | wake-up bench with a logic time precision of 100 ns (a 2 MHz clock of 200 ns high and 300 ns low) and a largest step of 100 ns | 9 min 55 s at tt against about 8 min at 10 ns, t_settle 18.0 to 22.8 us against 17.7 to 22.7 us | no |
| 11 | the redrawn core (1.32 pF of wiring against 2.16 pF), a 1 uA fast-settle follower tail, and one wait for the square and triangle at every corner (36 us instead of 74 us at slow_cold), with the crest-factor-3 shape at 64 us and a second soa transient for the crest-factor-3 peaks | the whole .ci/run on a fresh clone took 207.4 CPU-minutes (42 min) against 230.5: sine 73.5 against 83.1, wave 43.4 against 52.4, wakeup 26.9 against 30.4, soa 12.8 against 5.8 | yes, still over 180 |

Later whole runs on fresh clones took 389.9 CPU-minutes (8903111), 317.2 (5616b85) and 561.0 (0919db5, with the soa bench's second wake-up and 108 minutes on 8 cores); the README's Simulation time splits the last by bench and times one sine deck alone, with and without the floor loop's added unit (191 and 183 s, against 188 s in the run). Status: still over 180, listed as ci_cpu in signoff/pending.

## Join at full scale at slow_cold
With the ripple filters in place, the wave bench at slow_cold read both the 500 mV rms square wave and its sine 0.64 to 0.74 % low about 30 us after the release of FAST, and recovered with tau/2 (runs taken to 110 us after the release); at tt the same readings moved by less than 0.07 %, and at 250 mV rms by less than 0.33 % at any corner. The dip comes when the join switch closes, so VHOLD stood below VAVG at 1.0 V, most likely the follower near the top of its input range at 2.7 V and -40 C (its pair's n-well sits on VDDA). Not mended: the wave bench reads the square, the triangle and their sine 74 us after the release, where the drift check passes.

## Mismatch samples still settling at the reading window
In the whole run with the ripple filters, 8 of the 20 mismatch samples (tt) failed the drift check: 4 at 200 kHz (+0.06 to +0.17 % between the last two windows, which end 30 us after the release) and 4 at 2 MHz (-0.12 to +0.10 %, ending 14 us after it), where the samples without mismatch settle well inside 0.05 %. Two 200 kHz samples taken to 90 us after the release show why: their fast-settle level stood 0.21 and 0.25 % above the settled one, so the filters do not remove the whole fast-settle offset once the blocks mismatch, and the join first dipped the reading by 0.5 to 0.95 %, which then settled with tau/2 (drift below 0.05 % from 54 and 46 us after the release). The follower's offset, -0.8 and +0.4 mV in these samples, also reaches the reading now, since the post-filter hangs on the follower's output (0.2 % at 200 mV rms, and ten times that share at 25 mV rms). Two 2 MHz samples taken to 50 us after the release settled in fast-settle to within 0.04 % of their final level; their drift came from the join alone, which carried the follower's offset of -0.77 and +0.97 mV (0.2 % of VAVG) onto VAVG and moved the reading by up to 0.15 % for about 30 us. A follower with a quarter of the offset (four times the pair's and the load's area) is the next step. Not mended: waiting 60 us at 200 kHz and more at 2 MHz would cost about 40 CPU-minutes in the whole run, and sine_err_mismatch misses its 3 % anyway from the conveyor's copy mirrors (above). It stays in signoff/pending with the samples that settled.

## Hold read while a request ran
The sequencer as first written loaded the tail from fs_cycles itself when FAST fell, so a change of fs_cycles during a request moved its tail. Against the logic bench it failed 40 checks: READY came late after fs_cycles moved to 0 in the tail of a 60-cycle request, and early or late in the random requests. The hold is now sampled into a register on the edge that takes the sequencer out of OFF, and both the fast-settle count and the tail are taken from that register; the bench reads failures = 0.

## Reset test blind to an output left out of the reset
A first reset test clocked the sequencer for four cycles with rst_n and en unknown before it asserted rst_n. A copy of the sequencer with ready left out of its reset still gave x_outputs = 0, because an unknown en takes the sequencer's OFF branch, which clears every output before the reset arrives. The test now asserts rst_n before the first clock edge, and the same copy gives x_outputs = 5.

## Model reading low by (omega h)^2
The first model read 200 mV rms at 500 kHz 0.05 % low with a 10 ns step (tau_post 1.9 us, gain 2, no offset, f_core far above the input), and 0.003 % low with a 2 ns step. Its mean square was 0.1 % low. The square of the input went straight into the equation of the integrated node, which moves little in one step, so ngspice's convergence test passed while the square was still linearized at the previous step's input, low by gain^2 (dx)^2 on every step. A B-source into a capacitor showed the same 0.1 %, and a relative tolerance of 1e-6 did not mend it. The square now has an algebraic node of its own, in mV^2, and the model decks run with a relative tolerance of 1e-5: the same reading is 0.0007 % low (0.010 % at the default tolerance, 0.0012 % at 1e-4).

## Output times printed equal
The model's waveform record failed at the pulse train of crest factor 1.5 with "time does not increase". Two time points 0.3 ps apart, next to a corner of the PWL input, were printed with the same value by wrdata at its default precision. The model decks now set numdgt=15. The benches' decks print at the default precision, and measure.read_wrdata would refuse such a pair there too.

## Triangle reading with the step at the core's time constant
The triangle at 500 kHz read -0.5074 % with a step of 1/200 of its period (10 ns), -0.5147 % at 5 ns and -0.5165 % at 2.5 ns (model, nominal set, 0.5 V rms), so the first waveform record gave it +0.0065 % against the sine where the core's pole must make it about 0.003 % lower. No short edge follows the triangle's corners, so the solver stepped the core pole's transient after each corner at twice its 5.3 ns time constant, where trapezoidal integration damps it far too fast. Every input with corners now keeps the step below half that time constant: the triangle reads -0.0023 % against the sine, and halving the step moves it by 0.0007 %.

## Overdrive record too short for its drift check
The first run of the apps bench (tt, overdrive from 40 to 60 us, record to 240 us) gave no figure: the post script took the settled value from the record's last two windows, and they still moved by -0.053 % against 0.05 %, because VOUT returns from 1.78 V with tau/2 and was still +0.06 % above the reading at 240 us. The reference is now the reading before the burst, held to the same drift check, with the burst moved to 50 us so that the reading has settled after the release of FAST. The same run then gave a recovery of 126.5 us (doc/apps.log), and the record's last window, 155 us after the burst, is still +0.50 % from that reading.

## Coupling between the loops in the drawn core
The previous drawing coupled the two loops' nets (extracted AP-AN and IDENP-IDENN 24 fF, BN-CP 24 fF, IP-IN 38 fF, 2.16 pF of wiring in all), because every net had trunks on both sides over the whole height, every rail ran the whole width and neighbouring trunks belonged to the two loops. core_idle at tt lost -2.15 % of mean square at 2 MHz and -4.32 % at crest factor 3 with it. layout/sqdiv.tcl now draws one trunk a net, each loop's on its own side and spanning only its rails, rails trimmed to their last contact, Q1 over Q2 and Q3 over Q4 with short links in place of the A rails, one base rail for Q2 and Q3, a VSSA line between any two lines of different loops, and the capacitor off the array (doc/layout.md has the tables). Three problems came up on the way:

| seen | cause | fix |
| --- | --- | --- |
| LVS: ports ISQ, VQH and VQL shorted (first drawing with turned rows) | in a channel between two collector sides, the upright row's collector stub and the turned row's collector stub took the same place in the column | a turned row draws its collector stubs on the other side of the column, as a 180-degree turn of the cell (symmetric in x) puts them |
| BP and BN 165 and 156 fF, CP 128 fF, IP 66 fF (first clean extraction) | the helpers, clamps, sinks and Q2 collector diodes of both loops were spread along their rows, so each loop's rails ran from its trunk across the whole array | each loop's small groups sit on the side of its trunks: BP and BN 152 and 145 fF, IP 54 fF, 1.35 pF in all |
| BP 25 fF to AP and 24 fF to IDENP | each link ran in the middle of the column, 0.3 um from the facing device's base stub | the link takes the place of the device's own base stub, on the other side of the column: BP and BN 137 and 130 fF, AP and AN 116 and 111 fF, 1.32 pF |

With the new drawing core_idle reads +0.28 % at 2 MHz and -1.80 % at crest factor 3 (tt; +0.18 and -1.65 % at slow_cold, +0.44 and -2.10 % at fast_hot), and the largest coupling between the loops is 0.06 fF. The B nets stay above the 120 fF that was estimated for one base rail, because the rails of both pairs still cross the whole array. The whole circuit at 200 mV rms and 2 MHz (sine bench, extracted core) now reads -0.91 % at tt and -2.21 % at fast_hot, against -2.06 and -3.54 % with the previous drawing. Status: the coupling is mended and sine_err holds at 2 MHz; conformance still misses by 0.21 % at fast_hot, 2 MHz, which the core alone does not explain.

## Q4 base-current return on 200 ns pulses
The return of four replica units and a 1:9 pMOS mirror was right at DC, but on pulses it returned nothing. Driven alone with 200 ns pulses every 2 us (sqaux_return bench, tt, schematic: `signoff sim signoff/vintar.toml sqaux_return --corner tt --samples 0`, run once on the previous vintar_sqaux), it left Q3 the whole base current over the top of each pulse, 49.6 nA at 30 uA and 140.6 nA at 90 uA. The core on ideal sources (core_idle_ideal, tt, extracted) lost -2.15 % at 2 MHz and -4.32 % at crest factor 3. Between pulses Qm's base current is a few pA, so the follower and the mirror sit far below threshold and take microseconds to turn on, and the charge of Qm's base-emitter capacitance, which follows the swing of Qr's collector, comes out of the mirror's input too.

The fix sinks a standing current Ib from MB, so that the follower and the mirror carry Ib plus the base current, and nine matched units take 9 Ib back out of node C. Ib is Iden/168, from an Iden/21 copy in the averager over an eight-unit diode in vintar_sqaux, so that a mismatch between the mirror and the nine sinks is a gain error. The sizes were found on a copy of the return alone in build/ (VQH 2.4 V and VQL 1.6 V from sources, tt), by the first-order reading error of its gap, -Isq Igap/Iden averaged over the pulse train. That figure also holds the charging of node C at the edges, about +0.5 % for every variant, so only the differences between rows count:

| attempt | change | 30 uA pulses, Iden 3.33 uA | 90 uA pulses, Iden 10 uA |
| --- | --- | --- | --- |
| 0 | no return at all | -0.54 % | |
| 1 | return as it was | -1.10 % | -1.30 % |
| 2 | Ib = Iden/100, sinks 1u/8u | +0.94 %: the sinks' length modulation returns 2 % too much of 9 Ib | |
| 3 | Ib = Iden/200, sinks 1u/32u | +0.39 % | -0.14 % |
| 4 | Ib = Iden/133, sinks 1u/32u | +0.68 % | +0.04 % |
| 5 | Ib = Iden/100, sinks 1u/32u | +0.91 % | +0.18 % |
| 6 | attempt 3 with mirror units of 1u/2u | +1.55 %: the faster mirror passes Qm's charge surge | |
| 7 | attempt 3 with 4 Ib also through Qm, to hold Qr's collector | -0.08 % | -0.51 %: slower, since the surge no longer offsets the mirror's lag |
| 8 | attempt 3 with one Qm unit instead of four | -0.52 % | -0.73 % |

Attempt 3's ratio (Iden/168 as built) is kept. The return bench then leaves a gap over the top of the pulse of -6.2 and +9.4 nA at tt, -12.3 and -0.6 nA at slow_cold, and -1.0 and +31.0 nA at fast_hot (30 and 90 uA pulses), against 49.6 and 140.6 nA before. At 90 uA and fast_hot the mirror still lags, 42.8 nA 50 ns into the pulse and 20.9 nA at 150 ns. core_law holds from +0.05 to +0.54 % at the three corners (core bench, extracted), and the core on ideal sources loses -1.69 % at 2 MHz and -3.82 % at crest factor 3 (tt), against -2.15 % and -4.32 % with the old return. The mismatch of the 1:9 mirror of 1u/4u units against the nine sinks was not simulated. As a gain error it is 9 Ib/Iden, about 5 %, times the ratio error, about 0.3 % at a ratio sigma of 7 % (estimated, not measured).

## Join at full scale at slow_cold, continued
The dip came from the fast-settle follower, not from its input range. Alone with ideal neighbours at slow_cold, a DC sweep of its input from 0 to 1.3 V gave an offset below 0.03 mV, with 0.6 V left across its tail at 1.0 V. In a copy of the wave deck saved to 72 us after the release (square wave, slow_cold, schematic), the follower's output still stood at 1.28 V 8 us before the release while its input sat at 0.995 V: VAVG overshoots at wake-up at full scale, and the output slewed down at 0.09 V/us, near the 0.14 V/us that a 0.5 uA tail gives on the 3.6 pF Miller capacitor. It then undershot, and at the release VHOLD stood at 0.9769 V against VAVG at 0.9871 V, so the join pulled the reading from 0.9885 V down to 0.9805 V (-0.81 %).

| attempt | change | result |
| --- | --- | --- |
| 1 | follower alone, 1.3 to 0.98 V step into 21.9 pF through its output resistor (slow_cold): tail 0.5, 1 and 2 uA | VHOLD undershoots by 0.55, 0.12 and 0.03 %; a 20 mV step overshoots by 11 to 15 % with 2 uA at slow_cold and fast_hot, with the output switch open or closed |
| 2 | 2 uA tail in the circuit, same copy of the wave deck (sine, slow_cold) | VHOLD 0.9950 V at the release against VAVG 0.9958 V, which rose to 0.9964 V before the join; the reading dips 0.15 %, lowest 0 to 2 us after 26 us, and recovers with tau/2 |
| 3 | wave bench with both readings ending 30 us after the release at every corner (`signoff sim signoff/vintar.toml wave --corner slow_cold --at shape=1 --samples 0`) | the sine's reading still moved by -0.066 % between the last two windows, above 0.05 % |
| 4 | both readings ending 36 us after the release at every corner, same command | drift 0.020 %, square wave -0.836 % against its sine |

The tail is 2 uA (attempt 2), and the wave bench waits 36 us after the release at every corner instead of 74 us at slow_cold and 30 us elsewhere. The rest of the dip is the fast-settle level, which sits 0.07 % below the settled one at this point, and the lag of VHOLD behind the follower's output through its resistor.

## Q2 collector-emitter voltage after a pulse
The soa bench now prints the smallest collector-emitter voltage of any Q2 and Q3 unit, read from 4 to 12 us after the release of FAST (`signoff sim signoff/vintar.toml soa --corner X --samples 0`, schematic). On the full-scale sine it is 0.44 V (tt), 0.50 V (slow_cold) and 0.34 V (fast_hot), all Q3, so VQL needs no move at slow_cold. On the crest-factor-3 pulses it is 0.33 V (tt) and 0.44 V (slow_cold), but 0.152 V at fast_hot, in Q2 of the p loop, against the project row's 0.2 V. A copy of that run with the waveform saved shows where: on the pulses' tops Q2 holds 0.36 to 0.42 V, and the dip comes 20 to 100 ns after each pulse falls, lowest 40 ns after it. Q2's VCE is about the helper's VBE less VT ln 4 (its collector diode runs at four times its density), and the helper turns off as IP falls. Q2's collector and the helper belong to vintar_sqdiv, which is being redrawn, so the row stays pending with its figure; a larger collector diode or a helper of fewer units would raise it by VT ln 2 a step, about 34 mV at 125 C (estimated, not simulated).

## Crest-factor-3 reading with the faster follower
With the 2 uA tail, the wave bench's crest-factor-3 shape at tt failed its drift check at 34 us after the release (`signoff sim signoff/vintar.toml wave --corner tt --at shape=3 --samples 0`): -0.089 % between its last two windows, where the 0.5 uA tail had passed. Copies of that run saved to 72 us after the release (tt, schematic) drift alike with either Q4 return, so the tail is the cause: the shape leaves fast-settle high and relaxes with tau/2.

| run | reading at 34 us | drift ending at 34 us | at 52 us | at 72 us |
| --- | --- | --- | --- | --- |
| standing-current return | 0.48706 V | -0.098 % | -0.042 % | -0.017 % |
| previous return | 0.48444 V | -0.096 % | -0.045 % | -0.017 % |

The return raises the crest-factor-3 reading by 0.54 %. The shape's reading now ends 64 us after the release at every corner: it drifts by -0.024 % at tt and +0.027 % at slow_cold and reads -2.55 % and -2.26 % against its sine (fast_hot not run). This costs CPU time that the slow_cold waits of the square and triangle gave back. A tail between 0.5 and 2 uA, or a follower that slews fast without holding the fast-settle level, was not tried.

## Translinear class-AB conveyor with a floor loop
A translinear class-AB output (followers and their diode shifters in one loop of gate-source voltages, a zero-signal replica giving IPR and INR, and a floor loop of npn13G2 units dividing IPR + INR by a third sink of the Iden mirror and sourcing 2 Iq^2/Iden back into ISQ) was built and run, and is not in the product. Its commits are kept in the history, in the merge "Keep the translinear class-AB conveyor and floor-loop cut in the history". Its own DC bench (vintar_vi into the schematic core, `signoff sim signoff/vintar.toml vi_dc --corner C --samples 0` on that cut) met every DC aim:

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Iq, VIN at VCM | 167 nA | 105 nA | 273 nA |
| mean of Ip In over a 25 mV rms sine against Iq^2 | -2.51 % | -4.13 % | -1.08 % |
| floor residual at 25 mV rms, percent of reading | +0.105 % | -0.007 % | +0.499 % |
| floor residual at 200 mV rms | +0.002 % | +0.000 % | +0.005 % |

stability_vi read 56 to 60 degrees. The way there, each step one change against the row before, on decks of vintar_vi into the core in build/ (tt):

| step | change | result |
| --- | --- | --- |
| 1 | shifter sources from a pMOS copy at the top and an nMOS copy of a second pMOS copy at the bottom | replica idle currents 17 % apart, from 0.86 V against 2.7 V of drain voltage; equal source devices then agree within 1.4 % |
| 2 | replica followers on a node tied to X | 21 nA of imbalance into X, about 0.5 mV of input offset; the replica's followers float on a node of their own and agree with the main stage within 0.8 % |
| 3 | followers and shifters at l = 0.5 um | Iq 85 to 245 nA, a spread of 2.9 against the 3.0 the window leaves, from DIBL; l = 0.7 um gives 105 to 273 nA |
| 4 | each pMOS n-well on its own source | product law +9.08 %, since the product keeps the pMOS slope factor; both pMOS n-wells on X give -2.45 % (on VDDA -2.92 %, with three quarters of the loop's bandwidth lost) |
| 5 | followers 80u/1u and 280u/1u, 8 uA OTA, 0.5 pF from A to each gate | 0.855 uA rms delivered of 1.0 uA at 25 mV rms, 500 kHz; at 2 MHz the output collapsed to 1.5 uA rms of 8 |
| 6 | OTA at 32 uA, l = 0.7 um, 5.4 pF from A to each gate | 0.962 uA at 25 mV rms; 7.64 uA rms at 2 MHz against the present conveyor's 7.90 |

The whole macro with step 6 read about -17.5 % at 200 mV rms and 2 MHz (sine bench, tt, extracted core), moving by -1.9 % between its last two windows, and about -7.0 % at 25 mV rms and 500 kHz (-4.2 % with the floor loop removed), neither settled. The startup bench's margin of the floor loop below the main loops read -1,250 nA (zero input), -1,348 nA (25 mV rms) and -855 nA (500 mV rms) at tt, 7 us after PD falls, while Iden is still near zero.

Cause: a diode shifter biased at 160 nA turns its follower off hard but on only as fast as its bias charges the follower's gate, about half a picofarad at this inversion coefficient. Once the OTA output slews, one gate falls below the other and both followers stay off until the bias recharges them, a charge pump; the capacitors from A to the gates only slow it. The floor loop, for its part, follows Iden's wake-up with no limit on its output. Status: open. The output stage needs a driver that turns each follower on as hard as off (or shifters biased well above Iq with a matched ratio), and the floor loop an output limit of about 1 uA with a figure that compares means over a period. The conveyor keeps its body-effect idle current of about 5 nA, so conformance at 25 mV rms stays pending.

## Fast-settle follower tail between 0.5 and 2 uA
With the 2 uA tail of "Join at full scale at slow_cold, continued" and the redrawn core, the sine bench at 200 mV rms and 200 kHz did not settle at fast_hot: its mean moved by -0.114 % between the last two windows, 30 us after the release (`signoff sim signoff/vintar.toml sine --corner fast_hot --at fin=200e3 --at arms=0.2 --samples 0`, extracted core). That point is a sine_err row, met before the change. Each run below is one bench at one corner on the merged design with only the tail changed:

| tail | run | drift between the last windows | figure |
| --- | --- | --- | --- |
| 2 uA | sine, 200 kHz, fast_hot | -0.114 %, not settled | none |
| 0.5 uA | sine, 200 kHz, fast_hot | -0.007 % | +0.22 % |
| 0.5 uA | wave, crest factor 3 read at 34 us, tt / slow_cold / fast_hot | -0.022 / +0.030 / -0.044 % | -1.33 / -1.31 / -3.88 % |
| 1 uA | sine, 200 kHz, tt / slow_cold / fast_hot | +0.012 / +0.037 / -0.031 % | -0.03 / -0.19 / +0.27 % |
| 1 uA | sine, 500 kHz, slow_cold / fast_hot | +0.027 / +0.001 % | -0.17 / +0.01 % |
| 1 uA | wave, square read at 36 us, slow_cold | +0.030 % | -0.40 % (with 0.5 uA and 74 us: -0.83 %) |
| 1 uA | wave, crest factor 3 read at 34 us, fast_hot | -0.081 %, not settled | none |

The tail is 1 uA: it removes the join's dip at slow_cold as far as a 36 us wait for square and triangle at every corner, and keeps every sine point settled. The crest-factor-3 shape reads 64 us after the release, as with 2 uA. Status: mended for the square and triangle; the crest-factor-3 shape's longer wait is open against the CPU budget.
## Shifter bias unequal at top and bottom
The first translinear output fed its shifters from a 1u/2u pMOS copy at the top and an nMOS copy of a second pMOS copy at the bottom. The replica's two idle currents then differed by 17 % (tt, DC deck of vintar_vi into the schematic core, ideal 2 uA bias), because the top copy sat at 0.86 V of drain voltage and its twin at 2.7 V. The four shifter sources are now 4u/12u pMOS and 2u/8u nMOS, and top and bottom agree within 1.4 %.

## Replica imbalance pushed into X
With the replica's shifters and followers on one node tied to X, the replica's nMOS follower carried 1.26 times its shifter's current and the pMOS one 1.07 times (tt, same deck), since the followers' drains sit 0.2 to 0.3 V further from their sources than the diodes' do. The 21 nA difference entered X as an input offset of about 0.5 mV and unbalanced the main stage by as much. The replica's followers now float on a node of their own (XR), where the two idle currents balance as the main stage's do at zero input: main and replica agree within 0.8 % at every corner.

## Idle current spread over the corners
With followers and shifters at l = 0.5 um the idle current, taken with the real reference, ran from 85 nA (slow_cold) to 245 nA (fast_hot), a spread of 2.9 against the 3.0 that the 100 to 300 nA window leaves, because the followers' DIBL moved the follower-to-shifter ratio from 0.93 to 1.31 over the corners. At l = 1 um the spread fell to 2.3, but the gates grew fourfold and the 25 mV rms input lost 15 % of its current at 500 kHz (next sections). l = 0.7 um, at the same inversion coefficient, gives 105 to 273 nA (vi_dc bench).

## Product law of the class-AB output
The conveyor's DC bench read the mean of Ip In over a 25 mV rms sine 9.1 % above Iq^2 at tt, against 5 %, with each pMOS n-well on its own source. In weak inversion the nMOS shifter and follower share the substrate, so In/Ib = exp((V(A) - V(X))/UT), while a pMOS pair on its own sources gives Ip/Ib = exp(-(V(A) - V(X))/(n UT)), and the product keeps the pMOS slope factor n. Each attempt below changes one thing against the first row (DC deck of vintar_vi into the schematic core, with the reference, tt):

| attempt | bodies | product law at 25 mV rms | loop at +40 uA |
| --- | --- | --- | --- |
| first cut | nMOS on VSSA, each pMOS n-well on its own source | +9.08 % | 23 MHz, 69 deg |
| mechanism test, not buildable | nMOS bulks on their own sources | +0.16 % | not run |
| 1 | both pMOS n-wells on VDDA | -2.92 % | 4.6 MHz, 83 deg |
| 2 | both pMOS n-wells on X | -2.45 % | 17 MHz, 73 deg |

Attempt 2 is built: each pair now shares its body. The pMOS shifter's source rises above its n-well by up to 0.22 V at the full-scale push (fast_hot), well below the junction's turn-on. With the n-wells on VDDA the loop lost three quarters of its bandwidth.

## Crossover of the weak-inversion followers
With followers of 80u/1u and 280u/1u the conveyor delivered only 0.855 uA rms of a 1.0 uA rms input at 25 mV rms and 500 kHz (conveyor, extracted core and floor loop, Iden held at 1 uA, tt), and X swung by +/-11 mV. At each crossing A must move by about 0.15 V across nearly a picofarad of follower gates, and the OTA's 120 uS let X follow VIN meanwhile. Each attempt is one change against the row above it (same transient, tt):

| attempt | change | current delivered at 25 mV rms, 500 kHz | at 200 mV rms, 2 MHz |
| --- | --- | --- | --- |
| 0 | l = 1 um, 8 uA OTA, 0.5 pF from A to each gate | 0.855 uA | collapsed, 1.5 uA rms of 8 |
| 1 | OTA at 32 uA | 0.926 uA | collapsed |
| 2 | l = 0.7 um | 0.964 uA | not run |
| 3 | no capacitors from A to the gates | 0.984 uA | collapsed, a few nA |
| 4 | 5.4 pF from A to each gate | 0.962 uA | 7.64 uA rms (the old conveyor: 7.90) |

The collapse is a charge pump. A diode shifter turns its follower off hard but on only with its 160 nA bias, so once A slewed, GN fell below GP and both followers stayed off. A capacitor much larger than the gates carries A to both gates, and attempt 4 is built. The DC reading at 25 mV rms is 1.011 uA, so about 5 % of the current is still lost at 500 kHz. Open: a driver that turns the followers on as hard as off.

## Floor loop ahead of the main loops at wake-up
The startup bench's floor_margin_na reads -1,250 nA (zero input), -1,348 nA (25 mV rms) and -855 nA (500 mV rms) at tt. The worst point comes 7 us after PD is released, while Iden is still near zero and both loops' outputs run to several microamperes, the floor's about 15 % above the main loops'. At 25 and 500 mV rms the main loops' own ISQ also goes below zero for a moment at the crossings, by up to 0.57 uA at 500 mV rms, from the charge of the loop nodes, so an instantaneous comparison fails after settling too. At zero input, settled, the main loops give 82.2 nA against the floor's 80.6 nA. Open: the floor loop's output needs a limit of about 1 uA (its largest useful value at 10 mV rms is 0.4 uA), and the figure should compare the means over a period once the loops run.

## 2 MHz reading of the whole macro
With the conveyor of "Crossover of the weak-inversion followers", attempt 4, the sine bench at 200 mV rms and 2 MHz (tt, extracted core) read VOUT from 0.326 to 0.340 V, about -17.5 % of reading, and moved by -1.9 % between its last two windows, where the conveyor into the core alone delivered 97 % of the previous conveyor's current. The reading's swing of about 5 us suggests that the followers' idle currents still collapse and recover from time to time in the macro, which starts with the input present while the supplies ramp. Not mended: the conveyor's output needs a driver that turns each follower on as hard as off, or shifters biased well above Iq. The 25 mV rms reading at 500 kHz is -7.0 % with the floor loop and -4.2 % without it, neither settled (conformance, against the -5.50 % of the previous conveyor).

## Wide single devices in the diode stack
The first split output drew its stack as one 1344u/0.7u nMOS and one 4704u/0.7u pMOS. Iq then read 264 nA at tt against the 185 nA a unit that the 4.45 uA stack should give (vi_dc, `signoff sim signoff/vintar.toml vi_dc --corner tt --samples 0`), and the replica, drawn the same way at a quarter of the size, left +0.71 % of floor at 25 mV rms. A diode test in build/ showed the 1344 um device 10.7 mV weaker in gate voltage than a 56 um unit at the same current density, from the model's width dependence. The stack is now 24 repeated units of each follower, and the replica 6 of each: Iq read 199 nA at the same stack current and the floor residual fell to -0.03 %. Status: mended.

## Idle current at fast_hot with the 4.4 uA stack
With the stack at 4.45 uA, Iq read 199 nA at tt, 129 nA at slow_cold and 318 nA at fast_hot (vi_dc at each corner), above the 300 nA limit. The stack's source is a copy of the reference's 2 uA diode, so the whole spread follows the reference and the followers' DIBL, as before. The source is now 14u/2u (3.9 uA), with the replica's sources scaled to match and Mk2 trimmed for zero offset at X: Iq reads 175, 113 and 279 nA. Status: mended. The 2 MHz reading at fast_hot went from -2.11 % to -1.97 % with it.

## Symmetric drive of the follower gates
With the fixed pMOS source on GN, the gates rise on only the stack current. A pMOS cascode mirror on top of the OTA, with fixed nMOS sinks at the bottom, drives GN with Mk1 - I(M1) and GP with Mk2 - I(M2), so both gates move on signal current in both directions. On the conveyor deck in build/ (2 MHz, 200 mV rms, tt, doc/conveyor.md) the delivered error went from -1.66 % to -2.00 % with 24 units (the stack at 3.7 uA and Iq at 167 nA, against 4.45 uA and 199 nA before) and -1.91 % with 12 units, no better. The stack current is then the difference between the bottom sinks and half the tail, and Iq spread from 88 nA (slow_cold) to 387 nA (fast_hot) with 12 units (vi_dc). The fixed source is kept. Status: not kept, the gates' upward slew is not what limits the 2 MHz reading.

## Loop bandwidth of the split output
The 24-unit stack loads the follower gates with several picofarads, and the conveyor's loop now crosses unity at 3 to 5 MHz at zero input and at 8 to 27 MHz at 3 and 40 uA (loops bench, every corner), against the 50 MHz aim and the 29 to 56 MHz of the earlier cut. The phase margin is 66 to 94 degrees. With 12 units the sine figures did not change by more than 0.3 %, so the bandwidth is not what sets them today. Status: open against the architecture's 50 MHz aim.

## 2 MHz reading of the whole macro, continued
With the split output branch the sine bench reads -0.40 % at 200 mV rms, 2 MHz, and -1.01 % at 25 mV rms, 500 kHz (tt), -1.97 % at 2 MHz fast_hot and -1.38 % at 2 MHz slow_cold, all settled (doc/conveyor.md, Sine readings, for the commands). The conveyor deck puts the rest of the conveyor's loss in the copy mirrors, which restart from Iq^2/Ipeak each half-cycle: at fast_hot the followers deliver -0.18 % and the copies add -4.7 %, largely returned as overlap of Ip and In. Status: mended at every target, with 0.03 % of margin at fast_hot. A faster copy within the copies' mismatch budget is open.


## Crest-factor-3 reading at fast_hot
crest3_vs_sine read -3.95 % at fast_hot against 1.5 % (`signoff sim signoff/vintar.toml wave --corner fast_hot --samples 0 --at shape=3`, extracted core) and -1.37 % at tt, and -3.98 % in a copy of that run with ammeters between the blocks (benches/crest_chain.py). The averager and buffer read the shape 0.33 % above its sine on an ideal squarer/divider (benches/crest_avg.sp), and the sine reading sits 0.23 % above that of a perfect front end, so neither is the cause. Two mechanisms share the loss, in percent of mean square of the shape against the sine (doc/crest.md):

| mechanism | fast_hot | tt |
| --- | --- | --- |
| the conveyor delivers each pulse 14.7 ns after its edge (10.5 ns at tt) | -4.97 % | -2.60 % |
| the triode Iden sink of the idle loop kicks NDN by 15 mV when node C rises at the pulse | -4.70 % | -0.86 % |
| conveyor floor, core and averager together | +1.70 % | +0.71 % |

Diagnostics on copies of the wave deck at fast_hot, none of them in the product:

| attempt | change | result |
| --- | --- | --- |
| 1 | 1 nF from NDN to VSSA | the reading moved by -0.83 % between its last two windows, not settled, since the Iden mirror's pole fell far below the loop's crossover |
| 2 | nMOS clamp (2u/0.5u from VDDA) on each node C, gate on an ideal 0.7 V | shape reading +0.43 % |
| 3 | the same clamp, gate on 0.8 V | -2.96 % against its sine |
| 4 | both sink gates driven from an ideal copy of NDN | -1.98 % against its sine |

Cause: the conveyor's crossover at fast_hot, which is in vintar_vi, and the coupling of node C into the gate of the Iden sinks XMND, XMNP and XMNN, which the averager's other lines cannot reach. Attempt 4 shows that the row misses at fast_hot even with the sinks mended. Status: open. The conveyor needs its followers turned on faster through the crossover, and the sinks a gate drive of low impedance.

## Main stage's idle current lost after a wake-up
With the floor loop's output led into a 0 V node instead of ISQ (one macro as in the startup bench, zero input, tt, 40 us, deck in build/), the main stage's Ip and In stayed at 0.2 to 1 nA from 9.5 to 36 us after PD was released at 2 us, while the replica's IPR held 166 nA from 9.1 us on. At 25 mV rms they came back at about 18 us. Ip, In and Iden followed the same course with the floor loop's output in ISQ, so the floor loop does not cause it. The main loops then give about 1 nA, and the 20 to 77 nA that the startup bench showed for them were the floor loop's own current pushed back through ISQ. Cause: not found. It matches the charge pump of the weak-inversion followers in "Crossover of the weak-inversion followers", which the replica does not see because its followers never move. Status: open in vintar_vi. The floor loop now stays off while it lasts (next entry), but the reading at 25 mV rms waits for the main stage. With the split output stage the zero-input macro of the startup bench has its main loops at 249.9 nA in the last input period at tt (`signoff sim signoff/vintar.toml startup --corner tt --samples 0 --out build/signoff/m_st_tt`), so the main stage carries its idle current by then; the time at which it returns was not measured with that stage.

## Floor loop ahead of the main loops at wake-up, continued
The first cut of the fix added a standing current to the floor loop's divisor. An ideal 16 nA sink on IDENF (same deck) left the least mean margin over 2 us at -19.2 nA, because the floor loop runs ahead while Iden is still 1 to 2 uA and the main stage's idle current is missing, and 16 nA is 2 % of IDENF there. The floor loop now senses the main stage's Ip + In on the core's Q1 nodes against its own Iq and empties its output mirror while Ip + In is below Iq (doc/conveyor.md, "Floor loop"). The startup bench's margin is now a mean over one input period, since the main loops' instantaneous Isq falls to near zero at every crossing. floor_margin_na reads +0.015, +0.008 and +16.6 nA at tt, +0.015, +0.050 and +14.2 nA at slow_cold and +7.66, +21.6 and +21.6 nA at fast_hot (zero input, 25 mV rms, 500 mV rms; `signoff sim signoff/vintar.toml startup --corner C --samples 0 --out build/signoff/floor_st3_C`). Status: mended. The margins at tt and slow_cold are small because the floor loop is off while the main loops give nothing, and the main stage's own collapse (previous entry) stays open.

## Gate of the floor loop slow to open
With one sense unit on each Q1 node and a 32:1 mirror of 8 um length, the floor loop's gate had not opened 3 us after the main stage's idle current came back (zero input, tt, deck as above). The mirror's gates, about 1.2 pF, charged from the 10 nA of the sense units. Two units a node and a 16:1 mirror of 1 um length open it within about 1 us. Status: mended.

## Floor above the main loops at slow_cold
At slow_cold the floor loop's output was 0.5 % above the main loops' Isq at zero input for Iden from 0.3 to 1 uA (DC deck of the vi_dc circuit with the floor's output on its own ammeter, ideal Iden sinks), although IDENF is 3 % wide; floor_res_25mv_pct read -0.007 % there. The output mirror's output device is now 1.5 % narrower than its diode, and the floor is 0.9 % below the main loops at the same points. floor_res_25mv_pct at tt rose from +0.107 % to +0.148 %. Status: mended.

## Floor output displaced when ISQ moves
Even with the gate closed, the floor loop's ammeter reads a pulse of about 26 nA peak and 50 ns when the main stage's currents step at 9.05 us, at zero input and at 25 mV rms (startup bench, tt). Its net charge is 0.003 fC with the gate held closed, against 0.16 fC while DET still floated open, so it is the displacement current of the output device's drain as ISQ moves, and the main loops' collectors return more at the same moment. A mean over a window sliding by one time step, whose edge falls inside the pulse, read -0.038 nA at 25 mV rms (`signoff sim signoff/vintar.toml startup --corner tt --samples 0 --out build/signoff/floor_st2_tt`). The figure is now taken over whole input periods counted from time zero, and the sliding figure is printed for the record. Status: mended in the figure. The pulse itself remains, and a cascode that isolates the output device while the gate is closed would shrink it.

## Wake-up at slow_cold with the translinear conveyor
The wake-up bench at slow_cold reads t_wake_us = 64.0 us against 60 us, the whole hold of every request, because VOUT at 300 mV rms (0.590 to 0.597 V) dips by about 0.3 % some 48 us after each request and still moves at the end of the hold (`signoff sim signoff/vintar.toml wakeup --corner slow_cold --samples 0 --out build/signoff/floor_wk2_slow_cold`). The same run with the floor loop as it was before its gate gives the same figure and VOUT within 0.1 mV (`base_wk_slow_cold`), and tt and fast_hot read 46.76 us. Cause: not found. The drift is far larger than the floor at 300 mV rms (0.04 % of the mean square), so the conveyor's idle currents (see "Main stage's idle current lost after a wake-up") are the first suspect. Status: closed with the split output stage of the conveyor, which reads 46.75 us at slow_cold (`signoff sim signoff/vintar.toml wakeup --corner slow_cold --samples 0 --out build/signoff/m_wk_sc`); the cut with 160 nA shifters is no longer in the product.

## Iden sink gate kick at crest factor 3
On the conveyor with the 3.9 uA stack, crest3_vs_sine read -4.43 % at fast_hot and -1.70 % at tt (`signoff sim signoff/vintar.toml wave --corner C --samples 0 --at shape=3`, extracted core). With both sink gates on an ideal copy of NDN the same run read -2.64 % at fast_hot (benches/crest_chain.py with `--buffer-sinks`), so the triode sink's kick into NDN still cost 1.8 % of reading. The diode XMND alone took the kicked charge back off NDN with a time constant of about 150 ns (deck below).

The sink gates are now driven by an nMOS follower, as doc/crest.md describes under Iden sink gate drive. The attempts were made on a deck of the Iden sinks alone at fast_hot, schematic, with ideal sources for Iden (10.6 uA) and for node C of one sink, stepped from 0.105 to 0.55 V in 5 ns for 200 ns (build/sinkkick/d_fast_hot.sp, not committed). The figure is the mean sink current over the pulse against its level between pulses.

| attempt | change | result |
| --- | --- | --- |
| 0 | diode XMND on NDN, as before | +5.24 % |
| 1 | follower XMNB 16u/1u with a load of 8u/1u, XMND's drain on NDD, 3 pF on NDD | +0.74 %, but every sink read 0.38 % low between pulses, since XMND's drain sat at 1.48 V against 0.4 to 0.55 V on the sinks |
| 2 | attempt 1 with the diode XMNC between NDD and XMND's drain | +0.74 %, and within 0.05 % of attempt 0 between pulses |
| 2a | XMNC at 16u/1u, the follower's size, in place of 6.6u/1u at its current density | the same kick, and between pulses within 0.02 % of attempt 0 instead of 0.05 %, since XMND's drain rose from 50 mV below NDN to within 55 mV of it (25 mV below at 1 uA, 55 mV above at 30 uA) |
| 3 | attempt 2 with 0.9 pF on NDD | +0.43 %, but NDN undershot by 6.5 mV 80 ns after an 11 mV kick, so the diode's loop was close to ringing |
| 4 | attempt 2 with 5.4 pF on NDD | +1.16 % |
| 5 | attempt 2 with a load of 4u/1u | +1.23 % |
| 6 | attempt 2 with a load of 16u/1u (follower at 3.8 Iden) | +0.63 %, for 15 uA more at this Iden |

Attempt 2a is in the product, and the whole macro reads -2.89 % at fast_hot on the wave bench (-2.88 % at fast_hot and -1.57 % at tt with attempt 2). It draws 34.7 uA more at 500 mV rms (333.3 uA at tt on the supply bench). Status: the sinks' part is mended to within 0.24 % of the ideal drive. The row is still open at fast_hot and, by 0.07 %, at tt, because the conveyor turns each pulse on late (doc/crest.md, Where the loss comes from).


## Slow restart of the conveyor's copy mirrors
crest3_vs_sine read -4.43 % at fast_hot with the split-output conveyor (`signoff sim signoff/vintar.toml wave --corner fast_hot --samples 0 --at shape=3`, extracted core). On the conveyor deck of doc/crest.md, "The conveyor's turn-on", the followers' own current reached half the pulse height 6.7 ns after the input, but Ip - In only after 19.6 ns. Neither 6 stack units instead of 24 nor a 64 uA OTA tail moved the followers' delay by more than 1 ns. Cause: the pull copy (8u/2u nMOS and 20u/1u pMOS mirrors) restarts from the few nA that Mp1 carries between pulses, and its diode nodes must charge from deep weak inversion to 33 uA. Fix: every copy mirror at half width and half length and its cascode at half width, in the main and the replica copies. The copy now adds 5.7 ns, the deck's delivered mean square went from -7.88 % to -4.22 %, and the wave bench reads -3.18 % at fast_hot and -1.16 % at tt. Status: improved but still open. The followers' 6 to 7 ns and the Iden sinks' coupling (doc/crest.md, "Where the loss comes from") remain.

## Six-unit stack and the loop's phase margin
With 6 stack units each side at a quarter of the stack current (Mq2 3.5u/2u, Mqc2 1.75u/2u, Mk2 6.2u/1.5u) and the smaller copies, the loops bench at fast_hot (`signoff sim signoff/vintar.toml loops --corner fast_hot --samples 0`, extracted core) gave unity-gain frequencies of 6.2 MHz at zero input, 25.6 and 14.7 MHz at +3 and -3 uA, and 44.5 and 22.5 MHz at +40 and -40 uA, but only 36.9 and 40.6 deg of phase margin at +40 and -40 uA, below the 45 deg of stability_vi. On the conveyor deck, Ip - In overshot to 36.7 uA on the 33.2 uA pulse. With 12 units at half the stack current (Mq2 7u/2u, Mqc2 3.5u/2u, Mk2 6.56u/1.5u), the same bench gave 4.3, 19.2 and 11.9, 35.9 and 18.1 MHz, with 56.1 deg at the worst point. Cause: the stack's capacitance on GN, GP and M is the loop's only compensation, so the second pole comes within reach as it shrinks. Status: open. The 24-unit stack is kept. The 12-unit stack meets the stability row at fast_hot, but its Mk2 trim for zero offset, its Iq window and the sine readings have not been run, and the 50 MHz aim needs a compensation that does not rely on the stack, such as a small capacitor across the OTA's output cascode.

## Full-scale reading at slow_cold not settled
The sine bench at 500 mV rms, 500 kHz and slow_cold (`signoff sim signoff/vintar.toml sine --corner slow_cold --samples 0 --at fin=500e3 --at arms=0.5`, extracted core) fails its post script, with the mean moving by -0.075 % of reading between the last two 6 us windows against the 0.05 % limit. The conveyor with the copies of twice the size gives -0.076 % on the same run, so the smaller copies are not the cause. Cause not traced. Status: open.

## Power-down current through the replica's n-wells
The supply bench read 32.1 uA in power-down at tt against 1 uA (`signoff sim signoff/vintar.toml supply --corner tt --samples 0 --out build/signoff/m2_sup_tt`), after the translinear output with its zero-signal replica was merged. A copy of that run with a zero-volt source in each block's VDDA put 31.4 uA in vintar_vi, and with VIN stepped to +0.7 and -0.7 V the current moved by 1 / 32 kohm, so it flowed through R_in. Cause: power-down pulled the replica's pMOS diode gates and drains (GPR) to VDDA, and those devices have their n-wells on X, so each drain junction was forward-biased into X. Fix: the clamp ties GPR to X instead, which leaves the diodes and the replica's pull follower at zero gate-source voltage. The same bench then reads 0.73 uA at tt (`--out build/signoff/m4_sup_tt`). The main stack's pMOS devices have their wells on M, which has no DC path, so their clamp on GP stays at VDDA.

## Push follower slow to turn on from its idle side
The crest-factor-3 train inverted, its pulses below VCM, read -6.54 % against its sine at tt (wave bench, shape 4, `signoff sim signoff/vintar.toml wave --corner tt --samples 0 --at shape=4`, extracted core), and the 2 MHz sine at 200 mV rms read -4.02 % on slow transistors and passives at 2.7 V and 125 C (`signoff sim signoff/vintar.toml sine --corner slow_cold --samples 0 --at fin=2e6 --at arms=0.2 --at temp=125`). On the conveyor deck (benches/crest_front.sp, ideal Iden sinks), the conveyor's (Ip - In)^2 lost 13.8 % of the input's mean square on the inverted train at tt, against 2.6 % on the train above VCM. Cause: the output branch's top was a fixed 3.9 uA source, so both gates rose on 3.9 uA into the stack's picofarads, while the nMOS cascode pulled them down with up to 30 uA. A pulse below VCM must raise both gates by some 0.3 V, which took about 100 ns. Each attempt below names the mechanism that it tests, on the DC bench (`signoff sim signoff/vintar.toml vi_dc --corner C --samples 0`) and the conveyor decks (benches/crest_front.sp, benches/front_sine.sp):

| attempt | change | mechanism tested | result |
| --- | --- | --- | --- |
| 1 | fixed bottom sinks from IB (19.9u/2u) and a pMOS cascode mirror on top, so that GN is driven by Mk1 - I(M1) and GP by Mk2 - I(M2) | upward slew of the gates on signal current | inverted train -2.52 % of mean square at tt (from -13.76 %), 2 MHz at slow and 125 C -6.43 % (from -11.91 %), but Iq 65 nA (slow_cold) to 261 nA (fast_hot), since the stack current is now the sinks less half the tail, two currents of different kinds |
| 2 | the sinks copy a pMOS slice of the tail plus an eighth of the stack current, through a 2u/2u diode | stack current tracking the tail | Iq 111 to 365 nA: the sinks' ratio to their diode moved by 2.5 % between corners, from the 2 um width against the 16 um sinks |
| 3 | the sinks drawn as 8 fingers of the diode's width (built, with the slice at 9.7u/2u) | width dependence of the sink mirror | the ratio within 0.1 % at every corner, Iq 175, 112 and 291 nA, floor residual +0.078 % at 25 mV rms (tt) |

Status: mended by attempt 3. The wave bench reads the inverted train at -1.06 % (tt), -0.83 % (slow_cold) and -0.96 % (fast_hot), and the slow and hot 2 MHz sine at -1.13 % (doc/conveyor.md, Transient figures).

## Fast-settle level frozen low at slow_cold after a prompt wake-up
With the conveyor of the previous entry, the slow_cold sine readings at 500 kHz and 2 MHz and the sine of the crest-factor-3 rows no longer settled at their windows (+0.071 %, -0.067 % and +0.071 % between the last two, against 0.05 %), where the earlier conveyor had passed. Copies of the wave bench's sine run with VAVG, VHOLD and VOUT saved (slow_cold, schematic, extracted core) show the cause. The new conveyor delivers both halves from its first microsecond after the bias comes up, while Iden is still near zero, so VAVG overshoots to 1.27 V against 0.68 V before, and in fast-settle it comes back through an undershoot of 0.6 % that ends about 4 us later. When FAST fell 26 us after PD, VHOLD was frozen 2.6 mV below VAVG's final level, and the join carried a dip of 0.33 % into the reading, which then relaxed with tau/2 through the windows. Delaying the input's phase by a quarter, half and three quarters of a period gave the same drift (+0.059 to +0.061 %), so the overshoot does not depend on the phase at which the conveyor locks.

| attempt | change | mechanism tested | result |
| --- | --- | --- | --- |
| 1 | sink gates through 1 Mohm and 2 pF, so that the stack current ramps after PD | soft start of the conveyor | the conveyor stayed off until 12 us, since the sinks exceed half the tail only near their final value, and VHOLD was still 34 % high at the release |
| 2 | hold follower's output source at 8 uA instead of 4 uA | VHOLD's upward slew after the overshoot | drift +0.062 %, unchanged: VHOLD follows the undershoot, not the slew |
| 3 | FAST released 30 us after PD in the sine and waveform benches, as the sequencer does with its 60-cycle hold at 2 MHz (built) | time in fast-settle | drift +0.029 % at 500 kHz, and the signoff runs settle at 500 kHz (+0.032 %) and 2 MHz (-0.027 %) |

Status: mended in the benches by attempt 3, which costs about 4 us of every sine and waveform run. The 200 kHz reading at slow_cold still moved by +0.064 % between its windows, as it did with the earlier conveyor (next entry).

## Operating point at time zero of the waveform bench
With the new conveyor, the waveform bench's first operating point failed at slow_cold ('timestep too small') for the square and the triangle, whose sources start at their low level, half a volt and more below ground while VDDA is still zero. With the input started on VCM by a series source that ramps with the supplies, the square and triangle ran, and then the crest-factor-3 train failed the same way. A conductance of 1e-13 S from every node to ground (rshunt, as the DC bench already has) ran that case but then failed the square and the triangle at slow_cold again. Starting each transient from all nodes at zero (uic), which is the exact solution once every source is zero at time zero, stopped the triangle at tt 2.9 us in, at a step of 1e-20 s in a core npn13G2. With the series source, rshunt and uic together, the first 6 us of every shape and of the sine at every corner ran (copies of the decks in build/). Status: mended with all three. The square and triangle at slow_cold, pending before with -1.73 % and a failed operating point, now give figures.

## Floor loop npn13G2 above 1.6 V in power-down and wake-up
The soa bench measured only the core's and vintar_sqaux's npn13G2, and held power-down for 1 us. With every device of the macro measured through 21 us of power-down after the supply ramp, a wake-up and a power-down from the active state (`signoff sim signoff/vintar.toml soa --corner C --samples 0`, extracted core), vintar_sqfloor's Q2 pair (CF to A) read 2.36 V at tt, 1.95 V at slow_cold and 2.05 V at fast_hot, and its helper XQf (VQH to B) 1.99, 2.28 and 1.01 V, against 1.6 V. A copy of the slow_cold and tt runs with the floor's nodes saved showed the causes. In power-down CF and INR float and rise on leakage (CF 1.33 V, INR 1.71 V at tt) while A sits near VSSA. After a wake-up VQH is up about 1 us before the replica's IPR, and B sits at VSSA meanwhile, because the V1 unit XQb sinks it while the helper has no base current.

| attempt | change | mechanism tested | result |
| --- | --- | --- | --- |
| 1 | nMOS cascode between CF and Q2's collectors, gate on VQH (4u/1u to 8u/3u) | hv cascode on Q2's collector | the vi_dc bench's operating point failed at tt for every size with the right junction areas, so no figure |
| 2 | power-down clamps to VSSA on IPR, INR, CF and B, and a long nMOS diode (1u/10u) from VQH to B | defined levels in power-down, B held up while IPR is absent | Q2 1.59, 1.51 and 0.67 V, but XQf 2.23 V and the floor's Q3 1.75 V at slow_cold, both at the power-down from the active state, where the clamp held B at VSSA while VQH decayed |
| 3 | as 2 without the clamp on B (built) | B following VQH down through the diode | largest VCE of any npn13G2 1.593 V (tt, the floor's Q2 at the wake-up), 1.538 V (slow_cold, the core's helper) and 1.051 V (fast_hot) |

An hv cascode on the helper's collector was not drawn: the helper has only one VBE between VQH and B, and an nMOS cascode from VQH drops its threshold, 0.6 to 0.9 V, which leaves the helper saturated at slow_cold (estimated from the vi_dc bench's node voltages). Status: met at the three corners by attempt 3, with 7 mV of margin at tt, on a bench that did not wake the macro again after its power-down from the active state; the next entry gives the second wake-up. The floor residuals, Iq and the product law are unchanged within 0.004 % (vi_dc at every corner). At the crossings (`make crossings`, doc/crossings.log) the same pair reads 2.00 V at the wake-up with slow transistors at 3.6 V and -40 C, where INR lifts CF further before A conducts, so that crossing stays listed in signoff/pending; the other four crossings read 1.05 to 1.50 V.

## 200 kHz readings still moving at their window
With FAST released 30 us after PD, the sine bench at 200 mV rms and 200 kHz no longer settled at fast_hot (+0.079 % between its last two windows, which ended 30 us after the release) and still did not at slow_cold (+0.065 %). A copy of the bench taken to 95 us after the release, with VOUT saved from the release on (`signoff sim signoff/vintar.toml sine --corner fast_hot,slow_cold --at fin=200e3 --at arms=0.2 --samples 0`, tset 60 us, extracted core), gives the mean of VOUT in 5 us windows, in % of the ideal reading:

| window after the release (us) | 0-5 | 10-15 | 20-25 | 25-30 | 30-35 | 35-40 | 40-45 | 50-55 | 65-70 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fast_hot | +0.614 | -0.264 | +0.004 | +0.083 | +0.136 | +0.172 | +0.197 | +0.226 | +0.245 |
| slow_cold | -0.142 | -0.048 | -0.356 | -0.292 | -0.238 | -0.197 | -0.165 | -0.121 | -0.086 |

The join of C_avg dips the reading by 0.3 to 0.4 % 10 to 20 us after the release, and the dip recovers with about 13 us (fast_hot) and 18 us (slow_cold), so the windows that ended 30 us after the release were still on the slope. Moving the sine's phase so that it crosses zero at the release (a mean crossing of the fast-settle ripple, as in the wave bench) made it worse: +0.099 % (fast_hot), +0.063 % (slow_cold) and +0.082 % at tt, which had settled. Fix: at 200 kHz the sine bench reads the windows that end 45 us after the release, where the table gives +0.025 % (fast_hot) and +0.032 % (slow_cold) between them; this adds 15 us to each 200 kHz run. The three corners then read +0.040 % (tt), -0.165 % (slow_cold) and +0.197 % (fast_hot), drift 0.009, 0.032 and 0.025 % (`signoff sim signoff/vintar.toml sine --corner tt,slow_cold,fast_hot --at fin=200e3 --at arms=0.2 --samples 0`, extracted core). Status: mended.

## Floor loop Q2 above 1.6 V at a wake-up after power-down from the active state
With a second wake-up added to the soa bench, 30 us after its power-down from the active state and with FAST asserted as the sequencer asserts it, vintar_sqfloor's Q2 pair (CF to A) read 1.689 V at tt against 1.6 V, 2.5 us after PD fell (`signoff sim signoff/vintar.toml soa --corner tt --samples 0`, extracted core). A copy of that run's deck, with the first wake at 2 us, power-down at 20 us, the second wake at 50 us and the floor's nodes saved, gives 1.594 V at the first wake and 1.689 V at the second. The floor's nodes at the peak, 2.55 us after the second wake (tt):

| | Q2 VCE | A | CF | B | IPR | INR | VQH |
| --- | --- | --- | --- | --- | --- | --- | --- |
| helper on IPR alone | 1.686 | 0.416 | 2.102 | 0.960 | 1.611 | 2.668 | 1.984 |
| helpers on IPR and on INR | 0.633 | 0.603 | 1.236 | 1.205 | 1.588 | 1.855 | 1.985 |
| settled, helper on IPR alone | 0.652 | 0.619 | 1.271 | 1.239 | 1.891 | 1.890 | 1.991 |
| settled, helpers on IPR and on INR | 0.634 | 0.619 | 1.253 | 1.239 | 1.873 | 1.872 | 1.991 |

INR comes up before IPR, since the replica's push copy is one pMOS mirror while its pull copy is an nMOS mirror flipped by a pMOS mirror. INR then flows through its collector diode into CF while B, driven from IPR alone, leaves Q2 nearly off, and CF rises towards INR's source. The mechanism does not need leakage, so the power-down clamps of the previous entry do not reach it.

| attempt | change | mechanism tested | result |
| --- | --- | --- | --- |
| 1 | a second helper unit, base on INR, emitter on B (built) | B following the higher of IPR and INR, so that Q2 sinks whichever replica current comes first | the floor's Q2 pair 0.650 V (tt), 0.748 V (slow_cold), 0.496 V (fast_hot); largest VCE of any npn13G2 1.344 V (tt), 1.538 V (slow_cold) and 1.051 V (fast_hot), each the core's helper sink on BP or BN |

In operation the two helpers share the helper current, and Q2 still carries IPR + INR less the helpers' base currents: vi_dc at tt gives 175.36 nA of idle current, -1.481 % of product law and floor residuals of +0.0783 % and +0.0016 %, the figures of doc/conveyor.md's tt column to their last digit. The startup bench gives floor_below_main 2.245 nA (tt), 0.0226 nA (slow_cold) and 8.454 nA (fast_hot), and startup 5.95, 7.85 and 4.65 us. At the crossings (`make crossings`, doc/crossings.log, schematic blocks) the floor's Q2 pair reads 0.751 V or less, against 2.00 V before at slow, 3.6 V, -40 C, where the largest VCE is now 1.534 V (the core's helper sink on BN); the smallest VCE at slow, 2.7 V, 125 C stays 0.186 V. In the .ci/run at 0919db5 (fresh clone, extracted core) every other row reads as in the run at 5616b85 to the digits of the README, except wakeup (46.758 us against 46.759 us), npn_vce_low (0.1796 V at fast_hot, written 0.179 V before, from a figure not kept to more digits) and sine_err_mismatch: its worst settled sample went from -5.88 % to -6.27 % (sample 5, 2 MHz) and the settled samples outside 3 % from 6 to 5, while single samples moved by up to 1.6 % of reading (sample 4 at 200 kHz, +2.00 % to +0.44 %); that move was not split between the new unit's own mismatch and a change in the draws of the other devices. Status: mended.
