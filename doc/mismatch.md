# Mismatch of the reading

The reading's spread over mismatch comes from every block that sets a ratio on the signal path: the input resistor and the copy mirrors of the V-to-I conveyor, the npn13G2 arrays of the squarer/divider, the averager's a = 1/32 mirror and Iden copies, the averager's conveyor offset, the resistor strings and the output buffer's offset. This page gives the share of each, measured with the kit's mismatch switched on in one group of devices at a time.

## Method

The whole circuit is solved at its operating point with a DC input: VIN is held at VCM + 0.2 V, which drives the positive loop alone, then at VCM - 0.2 V for the negative loop. The two outputs are combined as a mean square, sqrt((Vp^2 + Vn^2)/2), which is the reading of a symmetric 200 mV rms input. Each sample is one ngspice run with the kit's mismatch libraries and a fixed seed (1 to 10, or 1 to 16 where the table says so). A copy of every block netlist is written with `mm_ok=0` on each kit device outside the group, so that only the group draws its mismatch. The error of a sample is taken against the run with mismatch off everywhere.

FAST is held during the operating point because the held part of C_avg has no DC path in normal mode. The reading is therefore taken as VOUT - VHOLD + VAVG, which leaves out the fast-settle follower's offset (it is listed on its own below), and keeps the buffer's offset in.

You can repeat a table from the repository's root:

```
python3 benches/mismatch_dc.py --samples 10 --jobs 2 --out build/mismatch
```

`--ip DIR` runs it on another set of block netlists, and `--only 0,5` picks rows by their number (0 is all devices). Figures are at tt (3.3 V, 27 C), schematic.

## Contributions after the averager was sized for matching

These tables were measured with 64 units a loop device, before the conveyor's translinear class-AB output, the floor loop and the sink follower, and before the conveyor's copy mirrors were made half as wide and long; they have not been run on the present design. The core now has 32, so its npn13G2 line is expected near 1.4 % (0.71 x 10 % / sqrt(32)); the table has not been run again at 32.

Run: `python3 benches/mismatch_dc.py --samples 10 --jobs 2`, 10 samples a row, tt, schematic. The nominal reading is 399.657 mV.

| devices with mismatch | sigma of reading | mean | range |
| --- | --- | --- | --- |
| all devices | 2.26 % | -0.10 % | -3.61 to +3.26 % |
| vintar_vi (conveyor, R_in) | 1.23 % | +0.79 % | -1.10 to +2.80 % |
| vintar_sqdiv (npn13G2, 64 units a device) | 0.97 % | -0.10 % | -2.13 to +0.93 % |
| vintar_ref | 0.00 % | -0.00 % | -0.00 to +0.00 % |
| vintar_buf | 0.18 % | -0.16 % | -0.40 to +0.16 % |
| vintar_avg: a mirror | 0.22 % | +0.06 % | -0.25 to +0.35 % |
| vintar_avg: R_avg | 0.01 % | +0.01 % | -0.01 to +0.02 % |
| vintar_avg: conveyor amplifier | 0.15 % | +0.05 % | -0.14 to +0.40 % |
| vintar_avg: R_fb | 0.07 % | +0.04 % | -0.05 to +0.21 % |
| vintar_avg: Iden copies | 0.19 % | -0.09 % | -0.41 to +0.26 % |
| vintar_avg: fast-settle follower | 0.00 % | -0.00 % | -0.00 to +0.00 % |
| vintar_avg: rest | 0.00 % | -0.00 % | -0.00 to +0.00 % |

The averager's MOS, rppd and conveyor lines add up to 0.33 % in root sum square, inside their 0.35 %. The whole reading is still 2.26 %, against 0.8 %: the V-to-I conveyor (1.23 %) and the npn13G2 arrays at 64 units (0.97 %) now dominate, and neither is part of the averager.

The fast-settle follower's offset is 0.55 mV rms over the same 10 samples. It enters the reading only at the release of FAST, as 7/8 of it, and decays with tau/2 afterwards. At 0.4 V that is 0.12 % just after the release, against the 0.05 % line of the mode change.

## Contributions of the first cut

Run: the same script with `--ip` on the netlists of the first cut (fast-settle by eight mirror units and a tap on R_avg, a 4u/2u output unit), tt, schematic, read in normal mode. The first three rows have 16 samples, the others 10. The nominal reading was 400.406 mV.

| devices with mismatch | sigma of reading | mean | range |
| --- | --- | --- | --- |
| all devices (16) | 2.26 % | -0.23 % | -3.44 to +4.51 % |
| vintar_vi (16) | 1.37 % | +0.13 % | -1.73 to +2.80 % |
| vintar_sqdiv (16) | 0.94 % | +0.04 % | -2.13 to +2.02 % |
| vintar_ref | 0.00 % | -0.00 % | -0.00 to +0.00 % |
| vintar_buf | 0.18 % | -0.16 % | -0.40 to +0.16 % |
| vintar_avg: a mirror | 1.27 % | +0.40 % | -1.31 to +2.30 % |
| vintar_avg: R_avg | 0.01 % | +0.01 % | -0.01 to +0.02 % |
| vintar_avg: conveyor amplifier | 0.30 % | +0.10 % | -0.28 to +0.79 % |
| vintar_avg: R_fb | 0.07 % | +0.04 % | -0.05 to +0.21 % |
| vintar_avg: Iden copies | 0.69 % | -0.34 % | -1.52 to +0.96 % |
| vintar_avg: rest | 0.00 % | -0.00 % | -0.00 to +0.00 % |

## Sizing of the averager

Every ratio error of the averager enters the reading at half weight, since the loop takes a square root. The a = 1/32 ratio and the pMOS Iden copy scale both loops, and each nMOS sink scales one loop, so it enters at a quarter.

| devices | first cut | now | reason |
| --- | --- | --- | --- |
| a mirror, 32 input units and one output unit | 4u/2u | 7u/14u | 98 um2 a unit at about 8 V^-1 of gm/I; Vsg 1.36 V at 2.8 uA a unit, so the input still passes 90 uA peaks at slow_cold and 2.7 V (ISQ at 0.74 V, as in the first cut) |
| pMOS Iden copy and its diode | 16u/2u | 42u/7u | 294 um2 at about the same overdrive; Vsg 1.2 V at 20 uA, slow_cold |
| nMOS Iden diode and sinks | 16u/4u | 64u/16u | 1024 um2 at the same W/L, so node C keeps its swing |
| conveyor pair and load | 16u/2u, 4u/4u | 32u/4u, 8u/8u | 128 um2 pair, and the load at the current density of the second stage |

A plain mirror passes the mean of its input whatever its bandwidth, so the large gate areas cost no accuracy on the 90 uA pulses.
