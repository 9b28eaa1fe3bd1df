# Crest-factor-3 reading

The wave bench reads the crest-factor-3 pulse train (10 % duty at 500 kHz, 250 mV rms, 10 ns edges) and then a sine of equal rms, and the row crest3_vs_sine compares the two readings within 1.5 %. The bench also reads the same train inverted, its pulses below VCM (shape 4, row crest3_below_vs_sine), since the specification names no polarity. With the conveyor's top mirror both polarities read as follows in the last whole run (wave bench, extracted core, the .ci/run that README, Results names; one corner alone runs as `signoff sim signoff/vintar.toml wave --corner C --samples 0 --at shape=3,4`, FAST released 30 us after PD):

| corner | pulses above VCM | pulses below VCM |
| --- | --- | --- |
| tt | -0.91 % | -1.06 % |
| slow_cold | -0.81 % | -0.83 % |
| fast_hot | -1.60 % (missed) | -0.96 % |

The rest of this page traces the loss through the chain, one stage at a time, and gives the command or deck for every figure. Every figure comes from the schematic of each block with the extracted core (build/extracted/vintar_sqdiv_selft0.spice). The tables under Results, Iden sink gate drive and The conveyor's turn-on were taken on earlier conveyors, with the pulses above VCM only, and are kept as the record of that trace.

## Both polarities on the conveyor deck

benches/crest_front.sp drives the conveyor and the core on ideal Iden sinks with the sine (chain 1), the train above VCM (chain 3) and the train below it (chain 4), and benches/front_sine.sp does the same with one sine at a chosen frequency and amplitude. Figures are percent of the input's mean square, as under Method. The fixed top is the conveyor whose output branch had a fixed 3.9 uA source on GN (the commit before the top mirror), and the top mirror is the conveyor as built. Run them with `benches/crest_run.sh benches/crest_front.sp CORNER` and `benches/crest_run.sh benches/front_sine.sp slow_hot fin=2meg arms=0.2`, where slow_hot is slow_cold's transistors, passives and 2.7 V at 125 C.

| corner | chain | conveyor (Ip - In)^2, fixed top | top mirror | Isq Iden against Iin^2, fixed top | top mirror | X about VCM, fixed top | top mirror |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | sine | -0.40 % | -0.37 % | +0.61 % | +0.65 % | | |
| tt | above VCM | -2.60 % | -2.26 % | -1.60 % | -1.32 % | -78 to +165 mV | -74 to +186 mV |
| tt | below VCM | -13.76 % | -2.52 % | -12.48 % | -1.21 % | -220 to +75 mV | -181 to +78 mV |
| slow_cold | sine | -0.36 % | -0.38 % | +0.36 % | +0.34 % | | |
| slow_cold | above VCM | -3.08 % | -2.75 % | -2.28 % | -1.97 % | -76 to +154 mV | -68 to +171 mV |
| slow_cold | below VCM | -16.37 % | -3.19 % | -14.96 % | -1.69 % | -199 to +69 mV | -166 to +71 mV |
| fast_hot | sine | -0.61 % | -0.55 % | +1.02 % | +1.09 % | | |
| fast_hot | above VCM | -4.26 % | -4.13 % | -2.79 % | -2.72 % | -81 to +183 mV | -86 to +206 mV |
| fast_hot | below VCM | -12.87 % | -3.77 % | -10.54 % | -1.31 % | -244 to +85 mV | -208 to +90 mV |
| slow_hot, 2 MHz, 200 mV rms | sine | -11.91 % | -6.44 % | -6.12 % | -0.25 % | -96 to +53 mV | -60 to +56 mV |

With the fixed top, a pulse below VCM had to raise both gates on 3.9 uA, and the conveyor delivered only part of each pulse over its first 100 ns. The top mirror raises them with up to 20 uA, and the train below VCM now loses about as much as the train above it. The train above VCM barely moved, since its loss lies in the pull copy's restart (The conveyor's turn-on, below), which is why crest3_vs_sine still misses at fast_hot. At slow transistors and 125 C the 2 MHz sine's front end went from -6.12 % to -0.25 % of mean square, and the sine bench there reads -1.13 % against -4.02 % with the fixed top (`signoff sim signoff/vintar.toml sine --corner slow_cold --samples 0 --at fin=2e6 --at arms=0.2 --at temp=125`).

## Method

Each stage is compared with what a perfect stage would deliver from the same inputs. With a perfect front end the loop settles at VAVG^2 = a R_avg R_fb mean(Iin^2), so an error of x % in the mean square of any stage moves the reading by about x/2 %. The references are as follows.

| stage | figure | reference |
| --- | --- | --- |
| conveyor | mean of (Ip - In)^2 | mean of Iin^2, with Iin = (VIN - VCM)/(R_in + 50 ohm) at the source |
| conveyor floor | mean of 2 Ip In, the part of Ip^2 + In^2 that is not signal | mean of Iin^2 |
| core | mean of Isq | mean of Ip^2/Iden+ + In^2/Iden-, with the current of each sink at each instant |
| Iden sinks | mean of Ip^2/Iden+ + In^2/Iden- | the same with Iden = VAVG/R_fb, the mean the conveyor of the averager sets |
| averager | VAVG/mean(Isq), that is a R_avg | the sine's own figure |

R_fb and a R_avg at the corner come from the averager deck below, which runs the same kit resistors and mirror, and R_in is taken as R_fb/2 (four of its eight units) in the whole-macro rows; benches/crest_front.sp measures its own four units instead. Each reading is also taken against the reading that a perfect front end would give with that averager, sqrt(a R_avg R_fb) Iin(rms).

## Decks

| deck | what is real | what is ideal | command |
| --- | --- | --- | --- |
| benches/crest_avg.sp | vintar_avg and vintar_buf with the 5 pF load | squarer/divider as a behavioural current Ip^2/Iden+ + In^2/Iden- into ISQ, each divided by the current of its own sink; node C, VQH and the return's diode at fixed levels; 2 uA bias currents | `benches/crest_run.sh benches/crest_avg.sp fast_hot` |
| benches/crest_front.sp | vintar_ref, vintar_vi, the extracted core, vintar_sqaux | Iden sinks of 10 uA each, VQL at two thirds of VQH, ISQ on 0.9 V | `benches/crest_run.sh benches/crest_front.sp fast_hot` |
| benches/crest_chain.py | the whole macro, as the wave bench runs it | nothing; zero-volt sources between vintar_vi, the core and vintar_avg read Ip, In, Isq and both Iden sinks, and `--buffer-sinks` or `--clamp V` add the diagnostics of rows 13 and 14 | `signoff sim signoff/vintar.toml wave --corner fast_hot --samples 0 --at shape=3 --out build/signoff/base_w3_fh`, then `python3 benches/crest_chain.py build/signoff/base_w3_fh/spec/wave/fast_hot_shape_3.0 build/crest/chain_fh` |

You can rerun any row with the command on its deck's line. benches/crest_run.sh writes the corner's header above a deck, runs it in build/crest/ and prints its figures. benches/crest_chain.py copies a wave run that signoff has made, so its readings are those of the wave bench within 0.03 %: -1.373 % at tt against the bench's own -1.370 %, and -3.976 % at fast_hot against -3.953 % (`signoff sim signoff/vintar.toml wave --corner C --samples 0 --at shape=3`).

## Results

Figures in percent of mean square unless marked rms. The last column is the shape's figure less the sine's, so a negative entry lowers crest3_vs_sine.

| row | mechanism tested | corner | shape | sine | shape less sine |
| --- | --- | --- | --- | --- | --- |
| 1 | whole macro, each reading against a perfect front end with the same averager (rms) | fast_hot | -4.08 % | +0.23 % | -3.98 % rms |
| 1 | | tt | -1.39 % | +0.12 % | -1.37 % rms |
| 2 | settling: drift of the reading between its last two windows (rms) | fast_hot | -0.017 % | +0.003 % | |
| 2 | | tt | -0.015 % | +0.010 % | |
| 3 | averager and buffer on the ideal squarer/divider, shape against its sine (rms) | fast_hot | | | +0.33 % rms |
| 3 | | tt | | | +0.17 % rms |
| 4 | conveyor and core on ideal sinks: (Ip - In)^2 of the conveyor | fast_hot | -6.65 % | -1.67 % | -4.98 % |
| 4 | | tt | -3.42 % | -0.81 % | -2.61 % |
| 5 | same deck: conveyor floor 2 Ip In | fast_hot | +2.42 % | +1.39 % | +1.03 % |
| 5 | | tt | +1.12 % | +0.71 % | +0.41 % |
| 6 | same deck: core against its own inputs | fast_hot | +0.11 % | +0.66 % | -0.55 % |
| 6 | | tt | +0.07 % | +0.45 % | -0.38 % |
| 7 | same deck: Isq Iden against Iin^2, the front end alone (rms) | fast_hot | | | -2.27 % rms |
| 7 | | tt | | | -1.30 % rms |
| 8 | whole macro: conveyor (Ip - In)^2 | fast_hot | -6.94 % | -1.97 % | -4.97 % |
| 8 | | tt | -3.45 % | -0.85 % | -2.60 % |
| 9 | whole macro: conveyor floor | fast_hot | +2.38 % | +1.40 % | +0.98 % |
| 9 | | tt | +1.10 % | +0.71 % | +0.39 % |
| 10 | whole macro: core against its own inputs | fast_hot | +0.44 % | +0.39 % | +0.05 % |
| 10 | | tt | +0.37 % | +0.30 % | +0.07 % |
| 11 | whole macro: Iden sinks against VAVG/R_fb | fast_hot | -4.01 % | +0.69 % | -4.70 % |
| 11 | | tt | -0.75 % | +0.11 % | -0.86 % |
| 12 | whole macro: averager a R_avg (from row 3) | fast_hot | | | +0.67 % |
| 12 | | tt | | | +0.25 % |
| 13 | whole macro with the gates of the two Iden sinks driven by an ideal copy of NDN (rms) | fast_hot | +1.85 % | -0.23 % | -1.98 % rms |
| 14 | whole macro with a clamp on each node C: an nMOS follower of 2u/0.5u from VDDA, gate on an ideal 0.8 V (rms) | fast_hot | +0.99 % | -0.08 % | -2.96 % rms |
| 15 | whole macro with 1 nF from NDN to VSSA | fast_hot | not settled, -0.83 % between windows | | |

Rows 8 to 12 add up to -7.97 % of mean square at fast_hot and -2.75 % at tt, which is -4.07 % and -1.38 % of reading against the -3.98 % and -1.37 % that the bench prints. Rows 13 to 15 are readings against row 1's. Rows 13 and 14 come from benches/crest_chain.py with `--buffer-sinks` and `--clamp 0.8`, and for row 15 the capacitor was added by hand to the copy's cells.spice. The ideal source and the 1 nF capacitor are diagnostics only.

## Where the loss comes from

Two mechanisms account for the loss at fast_hot, in about equal parts. Neither lies in the averager's signal path, which reads the shape 0.33 % high on an ideal squarer/divider (row 3), nor in the sine reading, which sits within 0.25 % of a perfect front end (row 1), nor in settling (row 2). The shape still relaxes with tau/2 of about 20 us, so about 0.07 % of it is left at its window.

The conveyor turns each pulse on late. In the waveform that benches/crest_front.sp saves (front_wave.txt), the delivered current Ip - In crosses half the pulse height 14.7 ns after the input does at fast_hot and 10.5 ns after it at tt, and X swings by up to 224 mV and 275 mV meanwhile. Over one period at fast_hot, the first 30 ns of the pulse lose 6.7 % of the mean square, the fall returns 1.8 % through its lagging tail, and the rest of the period loses 1.7 % (4.4 %, 1.6 % and 0.6 % at tt). The delay is that of the class-AB output turning its push follower on from the idle side, which the sine, crossing zero slowly, does not pay. This is the loss of row 4, about -2.5 % of reading on its own at fast_hot, so the row cannot be met there while it stays, whatever the averager does.

The Iden sinks couple each pulse into their shared gate. Between pulses node C of the positive loop falls to 0.105 V, where its sink (XMNP, 64u/16u) is deep in triode. At the start of each pulse node C rises to 0.55 V within about 5 ns, and the gate-drain capacitance of the triode sink kicks NDN up by 15 mV, after which NDN relaxes over about 70 ns through the diode XMND. Both sinks then draw up to 10 % more than Iden over the top of the pulse (11.7 uA at 30 ns, 11.1 uA at 100 ns, against 10.6 uA), so the core divides by too much exactly when Ip is 33 uA. Row 11 gives -4.7 % of mean square for this at fast_hot and -0.9 % at tt, and row 13 removes most of it by driving the sink gates from an ideal copy of NDN. On the sine the same count gives +0.69 %, so the sine reading is not lowered by it. A clamp that holds node C higher between pulses (row 14) recovers only a third of it, and 1 nF on NDN slows the Iden mirror so far that the reading no longer settles (row 15).

## Status

At the time of this trace, the loss at fast_hot lay in the conveyor (vintar_vi) and in the Iden sinks XMND, XMNP and XMNN of vintar_avg, which are both outside the averager's signal path. With the sinks' coupling removed ideally, the row still reads -1.98 % at fast_hot (row 13), so it cannot be met by a change to the averager or the buffer. The averager and buffer, the post-filter, the fast-settle follower and the join are not the cause. No circuit change was made, and slow_cold, where the row is met, was not broken down. The conveyor needs a faster turn-on of its push and pull followers through the crossover (a delay of 14.7 ns now at fast_hot, where the architecture's Budgets allow a front-end time constant of 3.2 ns for a loss of 0.72 %). The sinks need a gate drive of low impedance, such as a follower on NDN (row 13 shows what an ideal one gives), or node C of the idle loop kept above the sink's saturation voltage, which the clamp of row 14 does only in part. The sinks now have such a follower, described in the next section.

## Iden sink gate drive

The gates of the Iden sinks (NDN) are driven by an nMOS follower (XMNB, 16u/1u), loaded by XMNS (8u/1u) at about 2.4 Iden. The copy of Iden from XMP1 now enters NDD, and the diode XMND senses NDN through the follower. The diode XMNC, of the follower's size, holds XMND's drain within 55 mV of NDN, so that XMND copies the sinks as it did when its drain was on its gate (within 0.02 % in the deck below). The 3 pF on NDD (XCd) keeps the diode's loop slower than the follower on the sink gates. When node C of the idle loop jumps at a pulse, the follower and its load take the kicked charge off NDN in about 30 ns instead of the 150 ns of the diode alone. The sinks, XMND and XMNF keep their sizes, and the follower's offset lies inside the diode's loop, so the Iden copy's mismatch and the averager's share of the Budgets (the architecture, Budgets) are unchanged. The follower and its load draw about 2.4 Iden, which is 25 uA at 250 mV rms.

The deck of the Iden sinks alone (build/sinkkick/d_CORNER.sp, not committed, schematic) holds Iden at 10.6 uA from an ideal source, steps node C of XMNP from 0.105 to 0.55 V in 5 ns for 200 ns, and holds XMNN at 0.4 V. Run it with `ngspice -b d_fast_hot.sp` from build/sinkkick. The kick is the excess of XMNN's mean current over the pulse against its level between pulses.

| corner | diode alone | follower |
| --- | --- | --- |
| fast_hot | +5.01 % | +0.53 % |
| tt | +4.19 % | +0.31 % |
| slow_cold | +3.79 % | +0.25 % |

At fast_hot NDN stands 10.1 mV above its level 40 ns into the pulse on the diode alone, and 3.2 mV with the follower.

The whole macro on this conveyor reads as follows, every figure from the schematic blocks with the extracted core. The chain row copies the base wave run with both sink gates on an ideal copy of NDN.

| run | corner | crest3_vs_sine | command |
| --- | --- | --- | --- |
| diode alone | fast_hot | -4.43 % | `signoff sim signoff/vintar.toml wave --corner fast_hot --samples 0 --at shape=3 --out build/signoff/base_w3_fh` |
| diode alone | tt | -1.70 % | `signoff sim signoff/vintar.toml wave --corner tt --samples 0 --at shape=3 --out build/signoff/base_w3_tt` |
| ideal copy of NDN | fast_hot | -2.64 % | `python3 benches/crest_chain.py build/signoff/base_w3_fh/spec/wave/fast_hot_shape_3.0 build/crest/chain_base_buf_fh --buffer-sinks` |
| follower | fast_hot | -2.89 % | `signoff sim signoff/vintar.toml wave --corner fast_hot --samples 0 --at shape=3 --out build/signoff/sink2_w3_fh` |
| follower, XMNC at 6.6u/1u | fast_hot | -2.88 % | `signoff sim signoff/vintar.toml wave --corner fast_hot --samples 0 --at shape=3 --out build/signoff/sink_w3_fh` |
| follower, XMNC at 6.6u/1u | tt | -1.57 % | `signoff sim signoff/vintar.toml wave --corner tt --samples 0 --at shape=3 --out build/signoff/sink_w3_tt` |

The follower recovers 1.54 % of the 1.79 % that the ideal drive does at fast_hot. The row is still missed at fast_hot and, by 0.07 %, at tt, because the conveyor turns each pulse on late (Where the loss comes from). The chain figure is the ratio of the two vout means that benches/crest_chain.py prints, scaled by the ratio of the two input rms values.

The other rows that the sinks bear on read as follows with the follower, against the figures of doc/conveyor.md (Sine readings) for the same conveyor with the diode alone. The two tt sine rows were also run with XMNC at 6.6u/1u, where they read -0.42 % and -1.04 %, which is how the drain of XMND was found to matter.

| row | corner | diode alone | follower | command |
| --- | --- | --- | --- | --- |
| sine, 200 mV rms, 2 MHz | tt | -0.40 % | -0.39 % | `signoff sim signoff/vintar.toml sine --corner tt --samples 0 --at fin=2e6 --at arms=0.2 --out build/signoff/sink2_s2m_tt` |
| sine, 200 mV rms, 2 MHz | fast_hot | -1.97 % | -1.93 % (XMNC at 6.6u/1u) | `signoff sim signoff/vintar.toml sine --corner fast_hot --samples 0 --at fin=2e6 --at arms=0.2 --out build/signoff/sink_s2m_fh` |
| sine, 25 mV rms, 500 kHz | tt | -1.01 % | -1.02 % | `signoff sim signoff/vintar.toml sine --corner tt --samples 0 --at fin=500e3 --at arms=0.025 --out build/signoff/sink2_s25_tt` |
| wakeup | tt | 46.753 to 46.76 us (doc/sequencer.md) | 46.758 to 46.76 us (XMNC at 6.6u/1u) | `signoff sim signoff/vintar.toml wakeup --corner tt --samples 0 --out build/signoff/sink_wk_tt` |
| stability_avg, least phase margin | tt, fast_hot, slow_cold | | 57.6, 55.1 and 59.5 degrees (XMNC at 6.6u/1u) | `signoff sim signoff/vintar.toml loops --corner tt,fast_hot,slow_cold --samples 0 -j 1 --out build/signoff/sink_loops` |

The 25 mV reading is 0.01 % lower than before, within its drift of 0.03 % between windows. The supply bench at tt draws 333.3 uA at 500 mV rms with the follower against 298.6 uA with the diode alone (`signoff sim signoff/vintar.toml supply --corner tt --samples 0 --out build/signoff/sink2_supply_tt`, and base_supply_tt for the diode alone), which leaves 27 uA to the 360 uA of active_current.

## The conveyor's turn-on

Most of the conveyor's delay at the pulse edge lies in the copy mirrors, not in the followers. Ammeters on the drains of Mn1 and Mp1 show the followers' own current crossing half the pulse height 6.7 ns after the input at fast_hot, while Ip - In crosses it 19.6 ns after the input. The remaining 12.9 ns is the pull copy (DP to FP to IP) restarting from the few nA that Mp1 carries between pulses, when the push follower holds the -3.7 uA of the pulse's base. The copy's diode nodes must charge from deep weak inversion to 33 uA, so their gate capacitance sets the delay.

The rows below come from a one-chain, 6 us copy of benches/crest_front.sp with zero-volt sources on the followers' drains (build/cf/fast.tpl, not committed), run as `build/cf/run.sh VARIANT fast_hot` with each variant of the conveyor in build/cf/var. The deck prints the delay of Ip - In and of the followers' own difference at half the pulse height, measured from the input's own half-height crossing over one period after 4 us, and the delivered mean squares against the input's. The 14.7 ns quoted above was read from front_wave.txt by another measure, so compare the delays only within this table. Each row is one change against row 0, except rows 6 and 7. Delays are in ns and mean squares in percent of the input's. The schematic of vintar_vi drives the extracted core with ideal Iden sinks.

| row | change | mechanism tested | follower delay | Ip - In delay | fall delay | (Ip - In)^2 | 2 Ip In | X swing |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | conveyor as built before this change, ammeters only | reference | 6.7 | 19.6 | 7.7 | -7.88 | +2.49 | 262 mV |
| 1 | 6 stack units each side at a quarter of the stack current (Mq2 3.5u, Mk2 6.2u) | stack capacitance | 5.7 | 17.6 | 9.4 | -6.71 | +2.53 | 281 mV |
| 2 | OTA tail at 64 uA, Mk1 18u and Mk2 13.3u | OTA gm and the pull-down slew of GP | 5.7 | 17.9 | 7.7 | -7.05 | +2.53 | 224 mV |
| 3 | copy mirrors and their cascodes at half width | copy mirrors' gate capacitance | 7.4 | 15.5 | 7.0 | -5.20 | +1.67 | 269 mV |
| 4 | the same at a quarter width | the same | 9.9 | 13.9 | 7.8 | -3.43 | +1.19 | 282 mV |
| 5 | copy mirrors at half width and half length, cascodes at half width, replica copies alike (built) | copy delay at the same overdrive | 7.6 | 13.3 | 5.3 | -4.22 | +1.59 | 264 mV |
| 6 | rows 1 and 5 together | stack capacitance with the faster copies | 6.4 | 11.9 | 6.9 | -2.81 | +1.64 | 285 mV |
| 7 | row 5 with 12 stack units each side at half the stack current (Mq2 7u, Mk2 6.56u) | the same, with half the capacitance | 6.9 | 12.5 | 5.9 | -3.26 | +1.62 | 268 mV |

Neither the stack's capacitance (row 1) nor the OTA's gm and slew current (row 2) moves the follower's delay by more than 1 ns, and the output delay follows the copies. Halving the copy mirrors' gate area takes 4 to 7 ns off, and row 5 is built because it keeps each mirror's W/L and so its headroom at 40 uA. Row 4 keeps L at 2 um with a quarter of the width, which needs about twice the overdrive at full scale, and its followers' own delay grew. In row 6, Ip - In overshoots to 36.7 uA against the 33.2 uA pulse, and 35.2 uA in row 7, which shows the loss of phase margin that the loops bench confirms for the smaller stacks (doc/failures.md, "Six-unit stack and the loop's phase margin").

With row 5 built, the wave bench reads crest3_vs_sine at -3.18 % at fast_hot against -4.43 % before, and -1.16 % at tt against -1.37 % (`signoff sim signoff/vintar.toml wave --corner C --samples 0 --at shape=3 --out build/signoff/NAME`, schematic of vintar_vi with the extracted core). The row still misses at fast_hot. What is left there is the followers' own 6 to 8 ns and the Iden sinks' coupling described above. benches/crest_front.sp now also prints the turn-on delay of its pulse chain. At fast_hot it gives 13.3 ns, with the conveyor's (Ip - In)^2 at -4.26 % for the shape and -0.61 % for the sine, where the earlier copies gave -7.93 % and -1.90 % on the same deck (`benches/crest_run.sh benches/crest_front.sp fast_hot`).
