# V-to-I conveyor and idle-floor loop

vintar_vi holds X at VCM with a folded-cascode OTA and turns the input current into a push half (IN) and a pull half (IP) for the two squarer/divider loops. Its output is a translinear class-AB stage. Two diode-connected shifters sit on either side of the OTA output A, an nMOS one (GN above A) and a pMOS one (GP below A), each fed by 160 nA from a long pMOS source at the top and its matched nMOS copy at the bottom. The nMOS follower Mn1 (gate GN) pushes into X and the pMOS follower Mp1 (gate GP) pulls from it, so GN - GP is the sum of two shifter gate-source voltages and Ip In = Iq^2 in weak inversion. Shifters and followers are the same devices (56u/0.7u nMOS, 196u/0.7u pMOS), so at zero signal A sits at X and each shifter runs at its follower's current density: Iq follows the shifter bias, apart from the followers' DIBL. The push copy goes to IN through one pMOS mirror, the pull copy to IP through an nMOS mirror and a pMOS mirror, as before.

Each pair shares its body: the two nMOS the substrate, the two pMOS n-wells X. As A moves away from X by VT ln(In/Iq), the nMOS shifter's body effect is then matched by the pMOS shifter's, and the product holds to a few percent. A 5.4 pF capacitor from A to each gate carries the OTA's swing to the followers at once, because a 160 nA shifter turns its follower on far too slowly for 2 MHz (doc/failures.md, "Crossover of the weak-inversion followers"); the diodes only restore the mean.

The floor 2 Iq^2/Iden that the main loops add at every input is taken out again. A zero-signal replica of the output stage, the same eight devices and bias sources, gives its idle currents through copies of the same kind as IPR and INR. The replica's shifters meet on X, and its followers float on a node of their own (XR), where the two idle currents balance as the main stage's do at zero input. vintar_sqfloor sums IPR and INR in a Q1-Q2 stack of two npn13G2 units each and divides by IDENF in a Q3-Q4 pair of one unit each, so its output is ((IPR + INR)/2)^2/IDENF. IDENF is a sink of the averager's Iden mirror with two fingers of 16.5 um against the four 16 um fingers of each Iden sink, which makes the output 0.97 x 2 Iq^2/Iden, and a 4u/4u pMOS mirror sources it into ISQ. The 3 % keeps the floor loop below the main loops' floor at zero input. An unequal IPR and INR lower it further, by (IPR - INR)^2/(4 IDENF).

## Ports

| port | direction | function |
| --- | --- | --- |
| VIN, VCM | in | input through R_in (4 x 6.25 kohm), common mode on the OTA's gate |
| IB | in | 2 uA from vintar_ref |
| PDH | in | power-down, VDDA level |
| IP, IN | out | pull and push halves, sourced into the core |
| IPR, INR | out | replica idle currents, sourced into vintar_sqfloor |

vintar_sqfloor's ports are VDDA, VSSA, IPR, INR, IDENF, ISQ, VQH, VQL and V1. It takes its helper rail from VQH, a base-node sink from V1 and a cascode gate from VQL, all from the core's rails.

## Figures

The DC figures come from the vi_dc bench, which drives vintar_vi from the real reference into the core (vintar_sqdiv extracted, vintar_sqaux and vintar_sqfloor as schematics), with the core's rails built as the core bench builds them, Iden and IDENF held by sinks and ISQ on 0.9 V. Run it with `signoff sim signoff/vintar.toml vi_dc --corner CORNER --samples 0 --out build/signoff/vidc2_CORNER`.

| figure | tt | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| Iq, VIN at VCM (iq_na) | 167.1 nA | 105.0 nA | 273.3 nA | 100 to 300 nA |
| mean of Ip In over a 25 mV rms sine against Iq^2 (prodlaw_err_pct) | -2.51 % | -4.13 % | -1.08 % | within 5 % |
| floor left at zero input, Iden at the 25 mV rms value (floor_res_25mv_pct) | +0.105 % | -0.007 % | +0.499 % | within 0.2 %, tt |
| the same at the 200 mV rms value (floor_res_200mv_pct) | +0.0020 % | +0.0002 % | +0.0052 % | within 0.05 % |
| whole DC error over a 25 mV rms sine, for the record | +0.185 % | +0.038 % | +0.594 % | none |
| the same at 200 mV rms | +0.148 % | +0.117 % | +0.203 % | none |

Residuals are shares of reading, half the share of mean square. The inversion coefficient at Iq, estimated from the specific current of a gm/Id sweep of 10u/0.5u devices at each corner, is 0.0046 (nMOS) and 0.0052 (pMOS) at tt, 0.0055 and 0.0055 at slow_cold, and 0.0043 and 0.0049 at fast_hot.

The loop, from the loops bench (`signoff sim signoff/vintar.toml loops --corner CORNER --samples 0 --out build/signoff/loops2_CORNER`, extracted core):

| corner | least phase margin (at +40 uA) | unity-gain frequency at 0, +/-3 uA, +/-40 uA |
| --- | --- | --- |
| tt | 57.4 deg | 39, 34 and 37, 53 and 44 MHz |
| slow_cold | 56.2 deg | 43, 37 and 40, 56 and 47 MHz |
| fast_hot | 59.5 deg | 33, 29 and 31, 45 and 37 MHz |

The 50 MHz aim is met only at +40 uA at tt and slow_cold.

## Choice of Iq

Iq was chosen by the corner window, not by a sweep of sine readings. The follower-to-shifter ratio and the reference together move Iq by 2.6 over the corners at l = 0.7 um, so the window of 100 to 300 nA leaves about 5 % at each end, and at l = 1 um the gates were too slow (doc/failures.md). The sweep of the 25 mV and 2 MHz readings against Iq was not run. The readings at tt with the chosen Iq, from the whole macro (extracted core), are these:

| reading, tt | with the floor loop | without it |
| --- | --- | --- |
| 25 mV rms, 500 kHz (`signoff sim signoff/vintar.toml sine --corner tt --samples 0 --at fin=500e3 --at arms=0.025 --out build/signoff/sine25b_tt`) | about -7.0 %, still rising 0.15 % every 2 us at its last window, so no figure | about -4.2 %, still rising 0.06 % a microsecond, so no figure |
| 200 mV rms, 2 MHz (`... --at fin=2e6 --at arms=0.2 --out build/signoff/sine2m_tt`) | about -17.5 %, swinging by 1.9 % between its windows, so no figure | not run |

The reading without the floor loop runs the same command on a copy of the project whose vintar_top leaves out the Xfloor line.

A transient of the conveyor into the core and the floor loop alone (a deck in build/, extracted core, Iden held at the input's rms, tt) shows where the 25 mV reading goes. The conveyor delivers 0.962 uA rms of the 1.011 uA rms that it delivers at DC, so the crossover at 500 kHz costs about 5 % of reading, while the core and floor loop read -0.43 % against the current actually delivered. At 200 mV rms and 2 MHz it delivers 7.64 uA rms against 7.90 uA for the previous conveyor, and the core and floor loop read +0.82 % against it. The whole macro at 2 MHz reads far lower than that and does not settle, so the conveyor still loses its idle currents there for part of the time (doc/failures.md, "2 MHz reading of the whole macro"). The difference between the two 25 mV readings, 2.8 %, is the floor that the loop removes (2 Iq^2/Iden is 5.6 % of the mean square at tt).

## Start-up

The startup bench wakes three macros from power-down at zero input, 25 mV rms and 500 mV rms (500 kHz), with ammeters on the main loops' and the floor loop's shares of ISQ, and prints floor_margin_na, the least of the main loops' current minus the floor loop's over the whole run (`signoff sim signoff/vintar.toml startup --corner tt --samples 0 --out build/signoff/st3_tt`). At tt it reads -1,250, -1,348 and -855 nA, so the floor_below_main row misses. All three macros start, and VOUT stays below 0.1 V in power-down (t_start_us 5.95 and 1.03 us, as before). The slow_cold and fast_hot runs and the wake-up bench with the floor loop were not run. The failure and its next step are in doc/failures.md, "Floor loop ahead of the main loops at wake-up".

## Floor loop

The floor loop runs only while the main stage carries its own idle current. Two npn13G2 units on each of the core's Q1 nodes (AP, AN) copy (Ip + In)/16, and a short 16:1 pMOS mirror sources Ip + In into node DET. One unit on the floor loop's own Q1 node sinks Iq of the replica from DET. Under the product law Ip + In is never below 2 Iq, so DET sits at VDDA in normal operation, with a factor of two in hand. When the main stage has lost its idle current (Ip + In below Iq), DET falls and a small pMOS switch pulls the output mirror's gate (D) to VDDA, so that nothing is sourced into ISQ. Power-down holds DET low, so the loop wakes closed and opens when the main stage's idle current is present. The output mirror's output device is 1.5 % narrower than its diode, which keeps the floor below the main loops' at zero input at slow_cold. Note that the sense puts two more units on each of the core's Q1 nodes, beside 32 Q1 units, 32 Q2 emitters and about 235 fF of wiring, and that the sine readings at 25 mV rms and 2 MHz were not rerun with them.

| port | direction | function |
| --- | --- | --- |
| IPR, INR | in | replica idle currents from vintar_vi |
| IDENF | in | the floor loop's sink of the Iden mirror, Iden x 33/64 |
| AP, AN | in | the core's Q1 nodes, for the main-stage sense |
| PDH | in | power-down, VDDA level, holds the gate closed |
| ISQ | out | the floor, sourced into the averager's input |
| VQH, VQL, V1 | in | the core's rails, for the helper, the cascodes and the base-node sink |

AP, AN and PDH are new, so every bench that instances vintar_sqfloor passes them on.

With the main stage present, the floor loop's own Q4 limits its output as Iden falls to zero, because Q3 then carries only Q4's base current. The main loops' Q4 base current is returned by vintar_sqaux, so they have no such limit and give more at every Iden. The table comes from a DC deck in build/ (the vi_dc bench's circuit at zero input, the floor loop's output on an ammeter of its own, Iden and IDENF from ideal sinks, schematic core), and gives the main loops' Isq and the floor loop's output in nA:

| Iden | tt main / floor | slow_cold main / floor | fast_hot main / floor |
| --- | --- | --- | --- |
| 0 | 558,257 / 4,395 | 128,614 / 2,824 | 745,361 / 7,567 |
| 10 nA | 5,627 / 2,905 | 2,193 / 1,513 | 15,996 / 5,758 |
| 100 nA | 555.8 / 517.1 | 217.8 / 214.3 | 1,506.9 / 1,327.2 |
| 1 uA | 55.54 / 52.58 | 21.79 / 21.58 | 149.83 / 137.61 |
| 4 uA | 13.91 / 13.13 | 5.473 / 5.380 | 37.19 / 34.49 |

At zero input the macro settles where Iden equals the main loops' Isq less the floor, about 74 nA at tt by this table, which reads about 3.7 mV at VOUT (0.4 % of the 1 V full-scale output). The main loops alone settle at sqrt(2) Iq, about 236 nA or 11.8 mV.

### Margin at wake-up

The startup bench wakes three macros from power-down at zero input, 25 mV rms and 500 mV rms (500 kHz) and prints floor_margin_na. The figure is the least, over the 20 input periods of the run (2 us each, counted from time zero, so that one starts with the release of PD), of the main loops' mean Isq less the floor loop's mean output. A negative mean of the main loops counts as zero, so the floor loop must then give nothing. The main loops' own Isq falls near zero at every crossing, and their collectors return charge when ISQ moves, so an instantaneous comparison judges the crossings rather than the floor loop. The bench also prints, for the record, the instantaneous least margin, the least over a window sliding by one time step, and the last period's means. Run it with `signoff sim signoff/vintar.toml startup --corner CORNER --samples 0 --out build/signoff/floor_st3_CORNER` (schematic, extracted core). Its figures below replace those in Start-up above, which were taken before the gate.

| figure | tt | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| floor_margin_na, zero input | +0.015 nA | +0.015 nA | +7.66 nA | at least 0 |
| floor_margin_na, 25 mV rms | +0.008 nA | +0.050 nA | +21.6 nA | at least 0 |
| floor_margin_na, 500 mV rms | +16.6 nA | +14.2 nA | +21.6 nA | at least 0 |
| least over a sliding window, zero / 25 mV / 500 mV rms | +0.002, -0.038, +8.86 nA | +0.004, +0.007, +1.44 nA | +7.55, +18.7, +18.7 nA | none |
| t_start_us, supply ramp and power-down | 5.95, 1.03 us | 7.85, 1.58 us | 4.65, 0.83 us | at most 10 us |
| VOUT at 40 us, zero / 25 mV / 500 mV rms | 12.6 mV, 26.2 mV, 1.001 V | 12.1 mV, 12.2 mV, 0.993 V | 16.2 mV, 46.5 mV, 1.001 V | none |

Before the gate, the same means taken from that bench's floor.txt read -16.5, -18.0 and +16.0 nA at tt, and its instantaneous figure -1,484, -1,603 and -1,036 nA (`signoff sim signoff/vintar.toml startup --corner tt --samples 0 --out build/signoff/st_base_tt`). At zero input the gate opens at about 38 us at tt, when the main stage's idle current returns, and at slow_cold the main stage has not come back by 40 us (the main loops' last mean is -0.6 nA, the floor loop's -0.015 nA), so VOUT at 40 us is still the main loops' own floor. At fast_hot the floor loop runs at 40 us (418 nA against the main loops' 462 nA in the last period), and the leakage of the Q4 arrays keeps the main loops' mean above 7 nA throughout. The 25 mV rms macro has not settled at 40 us either, because its main stage comes back only at about 18 us (doc/failures.md, "Main stage's idle current lost after a wake-up").

The wake-up bench at tt, with the gate in place, reads t_wake_us of 46.75 to 46.76 us against 60 us (`signoff sim signoff/vintar.toml wakeup --corner tt --samples 0 --out build/signoff/floor_wk2_tt`, schematic, extracted core). At 300 mV rms the floor is 0.04 % of the mean square, so the gate's delay does not show. At fast_hot it reads 46.76 us (`... --corner fast_hot ... --out build/signoff/floor_wk2_fast_hot`). At slow_cold it misses with 64.0 us, the whole hold, because VOUT (0.590 to 0.597 V) still moves by about 0.3 % late in every hold (`... --corner slow_cold ... --out build/signoff/floor_wk2_slow_cold`). The floor loop as it was before the gate gives the same figure and the same VOUT within 0.1 mV (`base_wk_slow_cold`), so the miss is not the gate's (doc/failures.md, "Wake-up at slow_cold with the translinear conveyor").

The floor residuals hold with the gate and the shortened mirror (`signoff sim signoff/vintar.toml vi_dc --corner CORNER --samples 0 --out build/signoff/floor_vidc_CORNER`, schematic core):

| figure | tt | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| floor_res_25mv_pct | +0.148 % | +0.010 % | +0.611 % | within 0.2 %, tt |
| floor_res_200mv_pct | +0.0026 % | +0.0005 % | +0.0072 % | within 0.05 % |

The residual at 25 mV rms rose from +0.107 % by the 1.5 % taken off the output mirror.

### How the gate was found

Each attempt below is one change against the row above it, on a copy of the startup bench in build/ with one macro at zero input and ammeters on Ip, In, IPR and IDENF as well (tt, 40 us, schematic blocks, extracted core). Means are over 2 us, sliding. Attempt 6 is the startup bench itself at tt, with the sliding figure of its first version (`signoff sim signoff/vintar.toml startup --corner tt --samples 0 --out build/signoff/floor_st_tt`, then `floor_st2_tt`).

| attempt | mechanism tested | result |
| --- | --- | --- |
| 0 | the floor loop as it was | least mean margin -19.4 nA (9 to 11 us), instantaneous -1,474 nA at 9.05 us. Ip and In of the main stage stay at 0.2 to 1 nA from 9.5 to 36 us while IPR holds 166 nA |
| 1 | floor output into a 0 V node instead of ISQ | Ip, In and Iden unchanged, and the main loops give about 1 nA through the same time. The 20 to 77 nA that they showed in attempt 0 were the floor loop's own current pushed back through ISQ |
| 2 | an ideal 16 nA sink added to IDENF, the standing divisor current | floor 23.7 nA against 19.6 nA at 10 us, least mean -19.2 nA. The floor runs at IDENF of 0.5 to 1.1 uA there, so a divisor limit cannot reach it |
| 3 | gate on the main stage's Ip + In, one sense unit a node and a 32:1 mirror of 8 um length | floor at 0 through the collapse, but DET had not risen 3 us after Ip and In came back (39.9 us) |
| 4 | two sense units a node, 16:1 mirror of 1 um length | DET rises at 38 us, 1 us after Ip and In. Least mean -1.18 nA at 28.5 us, where the floor is off and the main loops' own mean is -1 nA while FAST falls |
| 5 | output mirror 1.5 % short | the floor falls below the main loops' at slow_cold (DC table above), where it had been 0.5 % above them at Iden of 0.3 to 1 uA |
| 6 | DET held low by PDH | With DET floating it rose with VDDA, and the output let 0.16 fC through when the replica came up at 9.05 us (sliding margin -0.073 nA at 25 mV rms). Held low, the net charge of that pulse is 0.003 fC, a displacement current that both ammeters see as ISQ steps, but a sliding window that ends inside it still reads -0.038 nA |
