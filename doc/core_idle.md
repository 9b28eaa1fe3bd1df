# Idle-branch recovery of the squarer/divider core

Each loop of the core idles for half of every period, and its nodes discharge through their own junctions while it does. The next half-cycle must recharge them, so the core loses a nearly fixed charge per cycle, which grows with frequency and with the crest factor (the architecture, Crossover and the idle floor). Two benches measure that loss on the drawn core, extracted, and this page keeps their records.

## Benches

| bench | drive | figures |
| --- | --- | --- |
| core_idle | vintar_vi from a 50 ohm source on VDDA/2, the reference, and vintar_avg with FAST held, which makes VQH, VQL and Iden as in the macro | core_sine_2mhz_pct, core_crest3_pct, whole_sine_2mhz_pct, whole_crest3_pct |
| core_idle_ideal | ideal product-law class-AB currents with Iq = 70 nA, Iden held at the input's rms, VQL two thirds of VQH | idle_sine_2mhz_pct, idle_crest3_pct |

Both read a 2 MHz sine of 200 mV rms (8 uA rms) and a crest-factor-3 pulse train of 250 mV rms at 500 kHz (10 % duty, 10 ns edges). Every figure is the loss of the mean of Isq in percent. In core_idle, zero-volt sources between the blocks read Ip, In, Isq and both Iden sinks, and the loss is taken over the last 4 us of a 28 us run against two references:

| figure | reference |
| --- | --- |
| core_*_pct | Ip^2/Iden+ + In^2/Iden-, the core's own inputs at each instant |
| whole_*_pct | (Ip - In)^2/Iden, so the conveyor's floor 2 Ip In and its own crossover count too; Iden is the larger of the two sinks at each instant, since the idle loop's sink leaves saturation when its node C falls |

core_idle_ideal compares Isq with (Iin^2 + 2 Iq^2)/Iden over 2 to 6 us. Run either at one corner with:

    signoff sim signoff/sqdiv.toml core_idle --corner tt --samples 0
    signoff sim signoff/sqdiv.toml core_idle_ideal --corner tt --samples 0

The core is the extracted netlist of the sqdiv configuration, and every other block its schematic.

## Results

The redrawn core (doc/layout.md), extracted, with every other block as its schematic, the Q4 base-current return biased by its standing current and the fast-settle follower's 1 uA tail. Made by `make core-idle` (`signoff sim signoff/sqdiv.toml core_idle core_idle_ideal --samples 0 -j 6`) at the three corners:

| corner | core_idle: core, 2 MHz | core, crest factor 3 | whole, 2 MHz | whole, crest factor 3 | core_idle_ideal: 2 MHz | crest factor 3 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | +0.78 % | +0.41 % | +3.59 % | +1.57 % | +0.71 % | -1.29 % |
| slow_cold | +0.73 % | +0.17 % | +2.85 % | +1.13 % | +0.69 % | -1.03 % |
| fast_hot | +0.88 % | +0.47 % | +7.56 % | +2.99 % | +0.69 % | -1.49 % |

The same benches on the previous drawing, with the same return (run once before the redrawn core was merged):

| corner | core_idle: core, 2 MHz | core, crest factor 3 | whole, 2 MHz | whole, crest factor 3 | core_idle_ideal: 2 MHz | crest factor 3 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -1.16 % | -1.66 % | +1.75 % | -0.36 % | -1.69 % | -3.82 % |
| slow_cold | -1.19 % | -1.75 % | +1.03 % | -0.64 % | -0.98 % | -2.80 % |
| fast_hot | -0.98 % | -0.69 % | +5.72 % | +1.94 % | -2.40 % | -4.73 % |

On the previous drawing the averager set Iden (the larger sink, averaged over the window) at 7.97 and 9.83 uA at tt, at 8.64 and 10.60 uA at fast_hot, and at 7.31 and 9.04 uA at slow_cold, where fast-settle has not quite finished 28 us after power-up; the figures use the instantaneous currents, so only the operating point differs a little from the ideal bench's 8 and 10 uA. With the return that followed only the mean of the base current, core_idle_ideal read -2.15 % and -4.32 % at tt on the previous drawing.

On the redrawn core the core reads above its own inputs at every corner, by 0.2 to 0.9 %, and on ideal sources it loses 1.0 to 1.5 % at crest factor 3. At 2 MHz the whole figure lies 2.1 % (slow_cold), 2.8 % (tt) and 6.7 % (fast_hot) above the core's own, which is the conveyor's floor 2 Ip In and its crossover, the part that the floor loop of the architecture is meant to cancel; the conveyor's least In over the sine's window was 20 nA at tt and 53 nA at fast_hot on the previous drawing. Note that the whole circuit reads the crest-factor-3 shape 3.95 % below its sine at fast_hot (wave bench, last .ci/run), while the conveyor and core read it 2.99 % high here, so at fast_hot that loss lies after the core, in the averager or the buffer, or in the wave bench's sine reading; it was not isolated.

## Q4 base-current return alone

The sqaux_return bench drives node C of one loop from an ideal buffer, so that its 32 Q4 units carry 200 ns pulses every 2 us (30 uA with Iden 3.33 uA, and 90 uA with Iden 10 uA), and reads the gap, the base current that the return leaves to the buffer and so to Q3 in the core. Its reading figure, -Isq Igap/Iden averaged over the train, also holds the charging of node C at each edge, about +0.5 % whatever the return.

    signoff sim signoff/vintar.toml sqaux_return --corner tt --samples 0

| corner | return | 30 uA: gap at 50 ns | at 150 ns | over the top | reading | 90 uA: gap at 50 ns | at 150 ns | over the top | reading |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | mean only (previous) | 49.5 nA | 49.7 nA | 49.6 nA | -1.07 % | 140.9 nA | 140.5 nA | 140.6 nA | -1.29 % |
| tt | standing current | -6.7 nA | -6.0 nA | -6.2 nA | +0.69 % | 14.0 nA | 4.9 nA | 9.4 nA | +0.03 % |
| slow_cold | standing current | -14.7 nA | -10.9 nA | -12.3 nA | +0.75 % | -0.2 nA | -1.7 nA | -0.6 nA | +0.10 % |
| fast_hot | standing current | -0.2 nA | -1.6 nA | -1.0 nA | +0.85 % | 42.8 nA | 20.9 nA | 31.0 nA | -0.10 % |

The previous return's row comes from the same deck run on the previous vintar_sqaux, with IRB left open.
