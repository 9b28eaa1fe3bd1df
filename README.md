# VINTAR

VINTAR is a true-RMS detector hard macro for the analog front end of a microcontroller on IHP SG13G2. It turns an AC input of 200 kHz to 2 MHz, of any waveform, into a DC voltage for the chip's ADC: VOUT = 2.0 x Vin(rms), untrimmed, with the input referred to a common mode of half the supply. It computes the RMS value implicitly in current mode. A class-AB conveyor splits the input current into positive and negative halves, each half is squared and divided by the output current in its own npn13G2 translinear loop, and the sum is averaged on an rppd and cap_cmim node whose voltage is fed back as the divisor. The thermal voltage cancels in each loop, there is no rectifier, and the gain is set by resistor ratios alone.

```
            +-------------------+   PDH, FASTH (level-shifted)
 PD,FAST -->| vintar_ls (x2)    |--------------------------------------+
            +-------------------+                                       |
            +-------------------+   bias currents                       |
            | vintar_ref        |--------------------------------------+|
            +-------------------+                                      ||
 VIN --R_in--+                                                         vv
 VCM ------->| vintar_vi  Ip --->+-------------+ Isq  +-----------------+ VFILT  +-------------+
             | (class AB) In --->| vintar_sqdiv|----->| vintar_avg      |------->| vintar_buf  |--> VOUT
             +-------------+     | 2 loops     |      | a*Isq into      |        | 2-stage     |   (5 pF)
                                 |  Ip^2/Iden  |<-----| R_avg || C_avg, |        | Miller, x1  |
                                 |  In^2/Iden  | Iden | VAVG/R_fb sinks,|        +-------------+
                                 +-------------+      | post-filter pole|
                                                      +-----------------+
```

## Results

The figures below come from one whole run of both configurations, `signoff run signoff/sqdiv.toml` and `signoff run signoff/vintar.toml`, on a clean clone through .ci/run. The squarer/divider core is simulated as drawn and extracted (capacitance only, with selft=0 on every npn13G2), every other block as its schematic. Corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C) and fast_hot (ff, 3.6 V, 125 C). A reading is the mean of VOUT over the last window of whole periods, and every post script fails a reading whose last window differs from the one before by more than 0.05 %. Rows that are not met are listed with their figures in signoff/pending, which CI prints.

| row | worst figure, where | limit | status |
| --- | --- | --- | --- |
| function_typical: 200 mV rms, 500 kHz | -0.51 %, tt | within 3 % | met |
| function_corners | -0.59 %, slow_cold | within 3 % | met |
| sine_err, 200 mV rms at 200 kHz and 2 MHz | -3.54 % at fast_hot, 2 MHz (-2.05 % at tt, -2.12 % at slow_cold); -0.41 % to -0.01 % at 200 kHz | within 3 % | **missed** |
| sine_err_mismatch, 10 samples at tt | -3.71 % to +1.66 % over the 12 samples that settled; 8 samples still drift at their reading window (doc/failures.md) | within 3 % | **missed** |
| conformance, 25 to 500 mV rms at 500 kHz, tt | -5.45 % at 25 mV, -2.47 % at 50 mV, -1.05 % to -0.30 % from 100 to 500 mV | within 2 % | **missed** |
| square_vs_sine | -0.82 %, slow_cold | within 1.5 % | met |
| triangle_vs_sine | +0.08 %, fast_hot | within 1.5 % | met |
| crest3_vs_sine | -4.26 %, fast_hot (-2.75 % at tt, -2.57 % at slow_cold) | within 1.5 % | **missed** |
| wakeup, four release phases a corner | 46.76 us at every corner and phase (READY decides; VOUT inside 2 % after 13.8 to 27.4 us) | at most 60 us | met |
| active_current, 500 mV rms | 243.4 uA, tt | at most 360 uA | met |
| powerdown_current | 0.52 uA, fast_hot | at most 1 uA | met |
| npn_vce | 1.53 V, slow_cold | at most 1.6 V | met |
| stability_vi, _avg, _buf | 48.0, 55.1, 69.3 degrees, fast_hot | at least 45 | met |
| startup | 7.85 us, slow_cold | at most 10 us | met |
| core_law, drawn core extracted (sqdiv) | -1.09 % to +0.27 % (tt), -1.16 % to +0.18 % (slow_cold), -0.73 % to +0.40 % (fast_hot) | within 2 % | met, SIGNOFF PASS with DRC, LVS and the layout fault |
| ripple_200k (stretch) | 0.074 %, fast_hot | below 1 % | met |

The gain fault (one R_fb unit shorted) is caught by function_corners. The sequencer's logic bench (logic_bench and logic_reset) and the logic fault (the hold counted one cycle short) are new since that run and have been run alone, not yet in a whole run: `signoff sim signoff/vintar.toml logic` gives failures = 0 and x_outputs = 0, and the fault's copy gives 1,137 failures (doc/sequencer.md). The model and the model fault are not built yet. The fast-settle offset that held every reading back before (the loop left fast-settle 0.4 % high at 500 kHz and 2 % at 200 kHz, from the lag of the a mirror and the Iden path at the ripple's frequency) is mended by low-pass filters before the divisor and before the fast-settle follower, and the readings are now taken 14 to 30 us after the release (doc/failures.md, "Fast-settle reading above the settled one"). With mismatch, part of that offset and the follower's offset remain.

### Simulation time

The drawn core holds 318 npn13G2. The table gives each bench's time in the last .ci/run, on a fresh clone with an empty HOME and CI=true, as the sum over its runs of each run's wall time with one ngspice thread a run, eight runs at once on this 8-core machine (`python3 -m vintar.cputime build/signoff/vintar/spec`). That whole .ci/run took 25 minutes and **148.5 CPU-minutes** (user time as reported by the shell), within the 180 budgeted. The two .ci/runs before it took 189 and 200 CPU-minutes (32 and 34 minutes); the second of them ran the same decks as the last, and its sine bench alone took 108 CPU-minutes against 70 here, so the same work varies by about a third between runs on this machine, and the budget is not held with margin. All three ended 44 passed, 0 failed, sqdiv SIGNOFF PASS and vintar SIGNOFF OPEN, with the same figures.

| bench | runs | CPU-minutes | longest run |
| --- | --- | --- | --- |
| sine | 34 | 69.9 | 245 s |
| wave | 9 | 33.8 | 386 s |
| wakeup | 3 | 24.5 | 539 s (four wake-ups) |
| soa | 3 | 4.7 | 102 s |
| startup | 3 | 3.1 | 71 s |
| supply | 2 | 2.2 | 67 s |
| loops | 3 | 1.7 | 37 s |
| core (sqdiv) | 3 | 2.1 | 56 s |
| `make` reading | 1 | 1.2 | 74 s |

The sine bench's 13 runs at 2 MHz take about two thirds of its time. The maximum step is 1/200 of the input period at 200 and 500 kHz and 1/250 at 2 MHz: `make convergence` halves it, and the reading moves by -0.005 %, 0.000 % and +0.018 % (doc/convergence.log, tt, extracted core), against 0.02 %; at 1/100 the 200 and 500 kHz readings moved by 0.035 and 0.040 %, and at 1/200 the 2 MHz reading by 0.025 to 0.028 %. The wave bench takes 1/200 of 500 kHz (at 1/100 the square wave's figure moved by 0.03 %), and the wake-up bench 10 ns, the logic's time precision. Readings are taken where the drift check passes at every corner: 14 us after the release of FAST at 2 MHz, 30 us at 200 and 500 kHz, 74 us at 25 and 50 mV rms and for the 500 mV waveforms at slow_cold. A relative tolerance of 1e-3 saved a fifth of a 2 MHz run but stopped a 500 kHz run with a time step too small, so the benches keep 1e-4 (doc/failures.md, "CPU time of the whole run"). The core has 32 units a loop device rather than the 128 planned: at 64 a 2 MHz run cost about 6 CPU-minutes, and the drawn core's wiring cost 2.4 % of reading at 2 MHz.

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | installs the Python packages where missing, builds the sequencer for the wake-up bench, draws and extracts the squarer/divider core, then simulates the whole circuit at typical (one 200 mV rms sine at 500 kHz, no mismatch) and prints the reading, the true RMS and the error |
| `make test` | runs the Python tests and the whole sign-off, `signoff run` on each configuration in signoff/ |

`make layout` draws the squarer/divider core into build/layout/vintar_sqdiv.gds (doc/layout.md), and `make extracted` writes its extracted netlist with selft=0 on every npn13G2, build/extracted/vintar_sqdiv_selft0.spice. `make` and `make test` run both first, since both configurations simulate that netlist. `make mismatch-corners` runs the mismatch samples at the extreme corners and records them in doc/mismatch-corners.log; the log there is from the first cut (16 units a loop device) and has not been run again. `make crossings` runs each block's shortest bench (startup, loops, soa, core) at the crossings of the specification's ranges and records them in doc/crossings.log. `make convergence` runs the step convergence of the sine bench. `make core-idle` runs the core alone at 2 MHz and with crest-factor-3 pulses, the record of the idle-branch recovery. `make logic` runs the sequencer's self-checking bench and reset test in Icarus, as the logic bench of the sign-off does. `make flow` takes the sequencer through the stock OpenROAD flow into build/flow and prints its violations and slack (doc/flow.md). `make apps` runs the whole circuit through an overdrive and with no input at tt, and with no input at fast_hot, and records the figures in doc/apps.log (benches/apps.sp, no row uses it). `make datasheet` writes doc/datasheet.md and its plots from the last whole runs of both configurations, the model's records and doc/apps.log, and `make stimulus` regenerates benches/stimulus.inc after a change to vintar/stimulus.py.

The project needs these tools on the PATH: `signoff`, ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13 (with ngspice's d_cosim library ivlng), Magic 8.3 and KLayout 0.29 or later with its Python module (taken from PYTHON_EXE, or set KLAYOUT_PYTHON), OpenROAD-flow-scripts under FLOW_HOME with Yosys and OpenROAD on the PATH, GNU make, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages). `signoff` is the project's sign-off and is required: the last line of its output is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| path | contents |
| --- | --- |
| ip/ | one SPICE subcircuit a block, and vintar_top.spice, which only wires them |
| benches/ | ngspice decks of the benches, the stimulus include and the wake-up bench's Verilog wrapper |
| vintar/ | Python: stimulus and exact RMS, the benches' post scripts, the reading report, the sequencer's flow script |
| layout/ | sqdiv.tcl, the Magic script that draws the squarer/divider core, and the KLayout scripts for its kit cells and its picture |
| rtl/ | vintar_seq.sv, the wake-up sequencer, with its self-checking bench, the macro model that the bench runs and the reset test (doc/sequencer.md) |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, routing set-up and timing script (doc/flow.md) |
| signoff/ | vintar.toml, sqdiv.toml, the locked limits copies and the pending list |
| tests/ | pytest tests of the measurements |
| doc/ | datasheet, design review, design failures |
