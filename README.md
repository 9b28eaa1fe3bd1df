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

VINTAR's data, curves and application notes are in its datasheet, [doc/datasheet.md](doc/datasheet.md). The wake-up sequencer is described in doc/sequencer.md, its flow in doc/flow.md, the Verilog-A model in doc/model.md and the drawn core in doc/layout.md and its idle-branch records in doc/core_idle.md. The conveyor's translinear class-AB output and the idle-floor loop are described in doc/conveyor.md, and the crest-factor-3 reading traced stage by stage in doc/crest.md.

## Results

The figures below come from one whole run of both configurations, the .ci/run at commit 0919db5 on a clean clone, which ended 166 passed, 0 failed, sqdiv SIGNOFF PASS and vintar SIGNOFF OPEN, and from which the datasheet is generated: `signoff run signoff/sqdiv.toml` and `signoff run signoff/vintar.toml`. In every whole-circuit row the squarer/divider core is simulated as drawn and extracted (capacitance only, selft=0 on every npn13G2), and every other block as its schematic. Corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C) and fast_hot (ff, 3.6 V, 125 C). A reading is the mean of VOUT over the last window of whole periods, and every post script fails a reading whose last window differs from the one before by more than 0.05 %. Rows that are not met are listed with their figures and their recorded attempts in signoff/pending, which CI prints.

| row | worst figure, where | limit | status |
| --- | --- | --- | --- |
| function_typical: 200 mV rms, 500 kHz | +0.07 %, tt | within 3 % | met |
| function_corners | +0.25 %, fast_hot (-0.10 % at slow_cold) | within 3 % | met |
| sine_err, 200 mV rms at 200 kHz and 2 MHz | -0.67 % at fast_hot, 2 MHz (+0.03 % at tt and at slow_cold); +0.04 % (tt), -0.16 % (slow_cold) and +0.20 % (fast_hot) at 200 kHz | within 3 % | met |
| sine_err_slow_hot (project row): 200 mV rms at 2 MHz, slow_cold's transistors, passives and 2.7 V at 125 C | -1.13 % | within 3 % | met |
| sine_err_mismatch, 10 samples at tt, 200 kHz and 2 MHz | -6.27 % to +3.49 % over the 16 samples that settled, 5 of them outside 3 %; 4 samples still drift at their reading window | within 3 % | **missed** |
| conformance, 25 to 500 mV rms at 500 kHz, tt | -0.39 % at 25 mV, -0.15 % at 50 mV, +0.05 % to +0.10 % from 100 to 500 mV | within 2 % | met |
| square_vs_sine | -0.53 %, fast_hot (-0.36 % at tt, -0.35 % at slow_cold) | within 1.5 % | met |
| triangle_vs_sine | +0.04 %, fast_hot (+0.04 % at tt, +0.01 % at slow_cold) | within 1.5 % | met |
| crest3_vs_sine, pulses above VCM | -1.60 %, fast_hot (-0.91 % at tt, -0.81 % at slow_cold) | within 1.5 % | **missed** at fast_hot |
| crest3_below_vs_sine (project row): the same train with its pulses below VCM | -1.06 %, tt (-0.83 % at slow_cold, -0.96 % at fast_hot) | within 1.5 % | met |
| wakeup, four release phases a corner | 46.753 to 46.758 us at every corner and phase (READY decides) | at most 60 us | met |
| active_current, 500 mV rms | 323.7 uA, tt | at most 360 uA | met |
| powerdown_current | 0.69 uA, fast_hot | at most 1 uA | met |
| npn_vce, every npn13G2 at full scale and through 20 us of power-down, a wake-up, a power-down from the active state and a second wake-up 30 us later | 1.538 V, slow_cold (the core's helper sink on BN; 1.344 V at tt, 1.051 V at fast_hot; the floor loop's Q2 pair 0.75 V or less) | at most 1.6 V | met |
| npn_vce_low (project row): smallest VCE of any Q2 and Q3 unit, full-scale sine and crest-factor-3 peaks | 0.1796 V, fast_hot (0.33 V at tt, 0.44 V at slow_cold) | at least 0.2 V | **missed** at fast_hot |
| stability_vi, _avg, _buf | 54.4, 55.1, 69.3 degrees, fast_hot | at least 45 | met |
| startup | 7.85 us, slow_cold | at most 10 us | met |
| model_agreement: model against transistors, 200 mV rms, 500 kHz | -0.11 % (tt), -0.01 % (slow_cold), +0.35 % (fast_hot) | within 1 % | met |
| logic_bench, logic_reset | 0 failures; 0 unknown outputs | 0 | met |
| flow_violations, slack_* (sequencer at 50 MHz, 5 % derate) | 0 violations; setup 12.32 ns (slow), 13.21 ns (fast); hold 0.177 ns (slow), 0.066 ns (fast) | 0, at least 0 | met |
| core_law, drawn core extracted (sqdiv) | +0.05 % to +0.54 % over the three corners, worst at fast_hot | within 2 % | met, SIGNOFF PASS with DRC, LVS and the layout fault |
| vi_idle, vi_product_law (project rows) | Iq 112.2 nA (slow_cold) to 290.5 nA (fast_hot); product law -4.05 % (slow_cold) to -1.39 % | 100 to 300 nA; within 5 % | met |
| floor_residual_25mv, floor_residual_200mv, floor_below_main (project rows) | +0.078 % (25 mV, tt); 0.0035 % or less (200 mV, every corner); +0.022 nA or more | within 0.2 %; within 0.05 %; at least 0 | met |
| ripple_200k (stretch) | 0.13 %, fast_hot | below 1 % | met |
| model_10mv (stretch, model) | -0.31 % (tt), -0.44 % (slow_cold), +10.52 % (fast_hot, where the fitted voff is 9.3 mV) | within 3 % | missed at fast_hot |

The four planted faults are caught: the gain fault (one R_fb unit shorted) by function_corners (-6.52 %), the model fault (half of C_avg left on VAVG in fast-settle) by wakeup (64.0 us at tt), the logic fault (the hold counted one cycle short) by logic_bench (1,137 failed checks), and the layout fault (one Q3 unit of the p loop with its emitter on VSSA) by LVS in the sqdiv configuration. The Verilog-A model's parameters at each corner are in the datasheet.

### Simulation time

The last .ci/run, on a fresh clone of commit 0919db5 with an empty HOME and CI=true on this otherwise idle 8-core machine, ended 166 passed, 0 failed, and took 108 minutes and **561.0 CPU-minutes** of user time (2.0 of system time). That is over the 180 CPU-minutes budgeted, so that CI ends within 120 minutes on a 2-core machine: on 2 cores this run would take about 280 minutes and be stopped. The overrun is listed in signoff/pending (ci_cpu). Against the run at commit 5616b85, which took 317.2 CPU-minutes, the soa bench, whose first run is now half as long again, took 2.2 times its CPU time, the other whole-macro benches, whose circuit gained one npn13G2 in the floor loop, 1.5 (sine) to 2.4 times (fault_gain), and the core bench of the sqdiv configuration, which has no floor loop, 1.0 times. Neither the load nor the added unit, about 4 % of a run, accounts for that rise: the sine deck of `make` (tt, 200 mV rms, 500 kHz) took 188 s in the whole run, 191 s alone, and 183 s alone with the added npn13G2 taken out of a copy of its netlist. The sine bench's decks are otherwise those of 5616b85, so the rest is this machine's speed a run, which was not timed against the machine of the earlier run. The table gives each bench's share of the run at 0919db5 as the sum over its runs of each run's wall time, one ngspice thread a run and eight runs at once (`python3 -m vintar.cputime` on the run's spec folders); `make` adds about 2 CPU-minutes for its reading.

| bench | runs | CPU-minutes | longest run |
| --- | --- | --- | --- |
| sine | 35 | 169.2 | 537 s |
| wave | 12 | 136.3 | 803 s |
| fault_model (wakeup at every corner) | 3 | 59.2 | 1280 s |
| wakeup | 3 | 55.8 | 1164 s (four wake-ups) |
| startup | 3 | 47.3 | 995 s |
| soa | 3 | 42.6 | 879 s |
| model | 3 | 16.1 | 342 s |
| fault_gain (function_corners) | 3 | 11.2 | 235 s |
| loops | 3 | 5.7 | 141 s |
| supply | 2 | 5.6 | 171 s |
| vi_dc | 3 | 3.6 | 105 s |
| core (sqdiv) | 3 | 3.4 | 84 s |
| flow | 1 | 2.2 | 133 s |
| logic, fault_logic | 2 | under 0.1 | 1 s |

The 13 sine runs at 2 MHz take about two thirds of the sine bench, the wave bench reads four shapes with a sine beside each at every corner, the startup bench runs zero, 25 mV and 500 mV rms from power-down through wake-up, and the soa bench runs 20 us of power-down, a wake-up, a power-down from the active state and a second wake-up. The attempts against the budget, eleven so far, are in doc/failures.md ("CPU time of the whole run").

The maximum step is 1/200 of the input period at 200 and 500 kHz and 1/250 at 2 MHz: `make convergence` halves it, and the reading moved by -0.005 %, 0.000 % and +0.018 % (doc/convergence.log, tt, extracted core of an earlier drawing; not run again on the present design), against 0.02 %. The wave bench takes 1/200 of 500 kHz, and the wake-up bench 10 ns, the logic's time precision. FAST is released at 32 us, 30 us after PD, in the sine and wave benches. Readings are taken where the drift check passes at every corner: 14 us after the release of FAST at 2 MHz, 30 us at 500 kHz, 45 us at 200 kHz, 74 us at 25 and 50 mV rms, 36 us for the square and triangle waves and their sines, and 64 us for the crest-factor-3 shapes. The core has 32 units a loop device rather than the 128 planned, from the cost of a 2 MHz run at 64 and the drawn core's wiring at 2 MHz.

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | installs the Python packages where missing, builds the sequencer for the wake-up bench, compiles the Verilog-A model with OpenVAF, draws and extracts the squarer/divider core, then simulates the whole circuit at typical (one 200 mV rms sine at 500 kHz, no mismatch) and prints the reading, the true RMS and the error |
| `make test` | runs the Python tests and the whole sign-off, `signoff run` on each configuration in signoff/ |

`make layout` draws the squarer/divider core into build/layout/vintar_sqdiv.gds (doc/layout.md), and `make extracted` writes its extracted netlist with selft=0 on every npn13G2, build/extracted/vintar_sqdiv_selft0.spice. `make` and `make test` run both first, since both configurations simulate that netlist. `make mismatch-corners` runs the mismatch samples at the extreme corners and records them in doc/mismatch-corners.log; the log there is from the first cut (16 units a loop device) and has not been run again. `make crossings` runs each block's shortest bench (startup, loops, soa, core) at the crossings of the specification's ranges and records them in doc/crossings.log. `make convergence` runs the step convergence of the sine bench. `make core-idle` runs the idle-branch records of the core at 2 MHz and with crest-factor-3 pulses, once driven by the conveyor, the reference and the averager (core_idle) and once from ideal class-AB sources (core_idle_ideal), doc/core_idle.md. `python3 -m vintar.layoutcap NAME NETLIST [NAME NETLIST]` prints the wiring capacitance and the coupling between the loops' nets of one or two extracted netlists, the table of doc/layout.md. `make logic` runs the sequencer's self-checking bench and reset test in Icarus, as the logic bench of the sign-off does. `make flow` takes the sequencer through the stock OpenROAD flow into build/flow and prints its violations and slack (doc/flow.md). `make model` compiles model/vintar.va into build/model/vintar.osdi. `make model-params` runs the model bench at tt and writes its parameters to build/model/params_tt.json, and `make model-records` runs the model's long records with them (amplitude, waveform, frequency and wake-up against the hold count) into doc/model-*.csv and .log. `make apps` runs the whole circuit through an overdrive and with no input at tt, and with no input at fast_hot, and records the figures in doc/apps.log (benches/apps.sp, no row uses it). The crest-factor-3 record runs its decks with `benches/crest_run.sh benches/crest_avg.sp CORNER` (averager and buffer on an ideal squarer/divider) `benches/crest_run.sh benches/crest_front.sp CORNER` (conveyor and core on ideal Iden sinks, the train above and below VCM and its sine) and `benches/crest_run.sh benches/front_sine.sp CORNER fin=F arms=A` (the same with one sine; CORNER may also be slow_hot, slow_cold's transistors, passives and supply at 125 C), and `python3 benches/crest_chain.py RUN_FOLDER OUT_FOLDER` copies a wave run of signoff with ammeters between the blocks (doc/crest.md). `make datasheet` writes doc/datasheet.md and its plots from the last whole runs of both configurations in build/signoff, naming the commit they were made at, the model's records and doc/apps.log, and `make stimulus` regenerates benches/stimulus.inc after a change to vintar/stimulus.py.

The project needs these tools on the PATH: `signoff`, ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13 (with ngspice's d_cosim library ivlng), OpenVAF, Magic 8.3 and KLayout 0.29 or later with its Python module (taken from PYTHON_EXE, or set KLAYOUT_PYTHON), OpenROAD-flow-scripts under FLOW_HOME with Yosys and OpenROAD on the PATH, GNU make, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages). `signoff` is the project's sign-off and is required: the last line of its output is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| path | contents |
| --- | --- |
| ip/ | one SPICE subcircuit a block, and vintar_top.spice, which only wires them |
| benches/ | ngspice decks of the benches, the stimulus include and the wake-up bench's Verilog wrapper |
| vintar/ | Python: stimulus and exact RMS, the benches' post scripts, the model bench and the model's driver and records, the logic and flow commands, the reading report, the datasheet |
| model/ | vintar.va, the Verilog-A model (doc/model.md) |
| layout/ | sqdiv.tcl, the Magic script that draws the squarer/divider core, and the KLayout scripts for its kit cells and its picture |
| rtl/ | vintar_seq.sv, the wake-up sequencer, with its self-checking bench, the macro model that the bench runs and the reset test (doc/sequencer.md) |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, routing set-up and timing script (doc/flow.md) |
| signoff/ | vintar.toml, sqdiv.toml, the locked limits copies and the pending list |
| tests/ | pytest tests of the measurements, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its plots, design review, design failures, the model's records |
