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
