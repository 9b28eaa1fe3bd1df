# V-to-I conveyor and idle-floor loop

vintar_vi holds X at VCM with a folded-cascode OTA and turns the input current into a push half (IN) and a pull half (IP) for the two squarer/divider loops. Its output is a translinear class-AB stage. The nMOS follower Mn1 (gate GN) pushes into X and the pMOS follower Mp1 (gate GP) pulls from it. A diode stack between the gates carries the OTA's output branch: 24 nMOS diodes from GN to its middle node M and 24 pMOS diodes from M to GP, each one the exact unit of its follower (56u/0.7u nMOS, 196u/0.7u pMOS), so GN - GP is the sum of two diode voltages at the followers' current density and Ip In = Iq^2 in weak inversion, with Iq = 3.9 uA / 24. The OTA drives both ends of the stack. Its bottom sinks Mk1 and Mk2 are fixed and its top is a pMOS cascode mirror, so that the branch carries Mk1 - I(M1) into GN and Mk2 - I(M2) out of GP, up to 20 uA either way. The stack current is what the sinks leave of half the 32 uA tail, so the sinks copy a slice of the tail plus an eighth of the stack current from the same pMOS bias, through a diode of which each sink is eight fingers. The push copy goes to IN through one pMOS mirror, the pull copy to IP through an nMOS mirror and a pMOS mirror. The copy mirrors are small (10u/0.5u pMOS and 4u/1u nMOS, with cascodes of 40u/0.5u and 16u/1u), because a copy must restart from the few nA that its idle half carries while the other half conducts. The replica's copies are drawn alike. Their gate area is a quarter of the earlier copies', so their mismatch is about twice as large, where the architecture (Budgets) gives 1.23 % sigma of reading for the copies and R_in against 0.4 %.

Each follower turns on from its idle side on the OTA's signal current. When X falls, the top mirror raises GN with up to 20 uA while the bottom lets GP go, and when X rises the bottom pulls GP down while the top lets GN go, so neither gate waits on a bias of the order of Iq. No capacitor is needed on the gates, since the stack's own capacitance sets the loop's dominant pole.

Each pair shares its body: the two nMOS the substrate, the two pMOS the n-well on M. Because M follows the gates, M - X moves by VT ln(In/Iq) with the signal, and with a shared body that movement cancels between the pairs. The pMOS gate-to-well charge stays inside the stack instead of loading X. Mp1's source rises above its well by VT ln(Ip/Iq), about 0.15 V at the full-scale pull, which is well below the junction's turn-on.

The floor 2 Iq^2/Iden that the main loops add at every input is taken out again. A zero-signal replica of the output stage gives its idle currents through copies of the same kind as IPR and INR. Its stack is split in two halves of 6 units each, fed with a quarter of the main stack current from cascoded pMOS copies of the tail's bias. The two halves meet on X, and the replica's followers float on a node of their own (XR), where the two idle currents balance as the main stage's do at zero input. The replica's sources are 2 % under a quarter of the stack current's share of the tail (14u of its 128u). vintar_sqfloor sums IPR and INR in a Q1-Q2 stack of two npn13G2 units each and divides by IDENF in a Q3-Q4 pair of one unit each, so its output is ((IPR + INR)/2)^2/IDENF. IDENF is a sink of the averager's Iden mirror with two fingers of 16.5 um against the four 16 um fingers of each Iden sink, which makes the output 0.97 x 2 Iq^2/Iden, and a 4u/4u pMOS mirror sources it into ISQ. The 3 % keeps the floor loop below the main loops' floor at zero input. An unequal IPR and INR lower it further, by (IPR - INR)^2/(4 IDENF).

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

The DC figures come from the vi_dc bench, which drives vintar_vi from the real reference into the core (vintar_sqdiv extracted, vintar_sqaux and vintar_sqfloor as schematics), with the core's rails built as the core bench builds them, Iden and IDENF held by sinks and ISQ on 0.9 V. Run it with `signoff sim signoff/vintar.toml vi_dc --corner tt,slow_cold,fast_hot --samples 0 --out build/signoff/vidc`.

| figure | tt | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| Iq, VIN at VCM (iq_na) | 175.4 nA | 112.2 nA | 290.5 nA | 100 to 300 nA |
| mean of Ip In over a 25 mV rms sine against Iq^2 (prodlaw_err_pct) | -1.48 % | -4.05 % | -1.39 % | within 5 % |
| floor left at zero input, Iden at the 25 mV rms value (floor_res_25mv_pct) | +0.078 % | +0.007 % | +0.371 % | within 0.2 %, tt |
| the same at the 200 mV rms value (floor_res_200mv_pct) | +0.0016 % | +0.0005 % | +0.0035 % | within 0.05 % |

Residuals are shares of reading, half the share of mean square. Iq at fast_hot leaves 3 % of margin against the row. The sinks' ratio to their diode stays within 0.1 % of 8 at every corner, so Iq follows the tail as the fixed source did. The followers' inversion coefficient at Iq, scaled from a gm/Id estimate (specific current of 10u/0.5u devices at each corner), is about 0.0048 (nMOS) and 0.0054 (pMOS) at tt, 0.0059 and 0.0059 at slow_cold, and 0.0045 and 0.0051 at fast_hot.

The loop, from the loops bench (`signoff sim signoff/vintar.toml loops --corner tt,slow_cold,fast_hot --samples 0 --out build/signoff/loops`, extracted core):

| corner | least phase margin | unity-gain frequency at 0, +3 and -3 uA, +40 and -40 uA |
| --- | --- | --- |
| tt | 63.9 deg (at -3 uA) | 4.6, 14.1 and 13.0, 21.9 and 18.7 MHz |
| slow_cold | 69.9 deg (at -3 uA) | 5.0, 15.4 and 13.8, 23.7 and 19.6 MHz |
| fast_hot | 54.4 deg (at -40 uA) | 3.3, 10.4 and 10.1, 15.9 and 14.7 MHz |

At the crossings of the specification's ranges (`signoff sim benches/crossings.toml loops --samples 0`, schematic blocks, extracted core), the least phase margin of the conveyor's loop is 60.9 deg (slow, cold, 3.6 V), 60.8 deg (fast, hot, 2.7 V), 63.5 deg (slow, hot, 2.7 V), 72.6 deg (slow transistors, fast passives) and 55.0 deg (fast transistors, slow passives), with unity-gain frequencies up to 25.8 MHz.

The stability row is met, but the 50 MHz aim is missed at every point. The 24-unit stack loads the gates with several picofarads, and fewer units raise the crossover but cost phase margin at full scale (doc/failures.md, "Six-unit stack and the loop's phase margin").

## Transient figures

The conveyor's delivery on sines and crest-factor-3 trains of either polarity, on ideal Iden sinks, is tabled in doc/crest.md ("Both polarities on the conveyor deck"). The whole macro's readings are those of the last whole run (README, Results). On the sine bench at 200 mV rms and 2 MHz, slow transistors and passives at 2.7 V and 125 C read -1.13 % (`signoff sim signoff/vintar.toml sine --corner slow_cold --samples 0 --at fin=2e6 --at arms=0.2 --at temp=125`), and the sine bench's readings at 200 kHz, 500 kHz and 2 MHz settle at the three corners.

## Choice of Iq

Iq is set by the stack current, a 14/128 share of the OTA's tail, and the 24 units, and the corner window sets it: it spans 112 to 291 nA, a ratio of 2.59 against the 3.0 that the window leaves. The sweep of the 25 mV and 2 MHz readings against Iq was not run.

## Start-up

The startup bench wakes three macros from power-down at zero input, 25 mV rms and 500 mV rms (500 kHz) with the floor loop and its gate in place, and prints floor_margin_na as described under "Margin at wake-up" below (`signoff sim signoff/vintar.toml startup --corner tt,slow_cold,fast_hot --samples 0 --out build/signoff/rest`, schematic blocks, extracted core):

| figure | tt | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| floor_margin_na, zero input | +2.26 nA | +0.023 nA | +8.48 nA | at least 0 |
| floor_margin_na, 25 and 500 mV rms | +16.9 nA | +14.3 nA | +21.3 nA | at least 0 |
| main loops and floor loop in the last period, zero input | 242.6 and 234.7 nA | 104.0 and 101.7 nA | 459.6 and 433.1 nA | none |
| t_start_us, supply ramp and power-down | 5.95, 1.03 us | 7.85, 1.58 us | 4.65, 0.83 us | at most 10 us |

The figures in "Margin at wake-up" and "How the gate was found" below were taken on earlier conveyors and are kept as the record of how the floor loop's gate was found.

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

Power-down holds IPR, INR and CF at VSSA, and a long nMOS diode (1u/10u) from VQH holds B up while IPR is still absent after a wake-up. Two helpers drive B, one from IPR and one from INR, so that Q2 sinks whichever replica current comes up first after a wake-up; INR, a single pMOS copy, arrives before IPR, and CF stays within a VBE or so of B. The largest collector-emitter voltage of the floor loop in the soa bench, through power-down, a wake-up, a power-down from the active state and a second wake-up, is 0.748 V (slow_cold, its Q2 pair), against 0.650 V at tt and 0.496 V at fast_hot (`signoff sim signoff/vintar.toml soa --corner C --samples 0`, extracted core; doc/failures.md, "Floor loop Q2 above 1.6 V at a wake-up after power-down from the active state"). In operation the diode sees the helpers' VCE, below its threshold, and adds a few nA to their emitters.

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

The wake-up bench at tt, with the gate in place, reads t_wake_us of 46.75 to 46.76 us against 60 us (`signoff sim signoff/vintar.toml wakeup --corner tt --samples 0 --out build/signoff/floor_wk2_tt`, schematic, extracted core). At 300 mV rms the floor is 0.04 % of the mean square, so the gate's delay does not show. At fast_hot it reads 46.76 us (`... --corner fast_hot ... --out build/signoff/floor_wk2_fast_hot`). At slow_cold it misses with 64.0 us, the whole hold, because VOUT (0.590 to 0.597 V) still moves by about 0.3 % late in every hold (`... --corner slow_cold ... --out build/signoff/floor_wk2_slow_cold`). The floor loop as it was before the gate gives the same figure and the same VOUT within 0.1 mV (`base_wk_slow_cold`), so the miss is not the gate's (doc/failures.md, "Wake-up at slow_cold with the translinear conveyor"). With the split output the same bench reads 46.75 us at slow_cold (`signoff sim signoff/vintar.toml wakeup --corner slow_cold --samples 0 --out build/signoff/m_wk_sc`), inside the row, so that miss belonged to the earlier cut.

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
