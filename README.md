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

Every figure below except core_law was measured on the schematic, before the squarer/divider core was drawn, from the run `signoff run signoff/vintar.toml` (or `signoff/sqdiv.toml` for the core) named in each row, at the typical corner (tt: 3.3 V, 27 C) unless the row says otherwise. Figures at the other corners and every open item are in signoff/pending and in doc/datasheet.md.

| row | figure | limit | run |
| --- | --- | --- | --- |
| function_typical: 200 mV rms sine at 500 kHz | -0.66 % of reading | within 3 % | `signoff run signoff/vintar.toml`, sine bench, tt |
| sine_err at 200 kHz and 2 MHz | -1.02 %, -1.44 % (worst over the corners -2.19 %, fast_hot at 2 MHz) | within 3 % | same run, sine bench |
| conformance, 25 to 500 mV rms | -2.34 % at 25 mV, -1.23 % to -0.63 % from 50 to 500 mV | within 2 %, **missed at 25 mV** | same run, sine bench |
| square, triangle, crest factor 3 against a sine | -0.30 %, +0.06 %, -0.88 % (crest factor 3 -1.95 % at fast_hot) | within 1.5 %, **crest factor 3 missed at fast_hot** | same run, wave bench |
| wakeup, 300 mV rms at 500 kHz, sequencer in d_cosim | 46.5 us | at most 60 us | same run, wakeup bench |
| active_current at 500 mV rms | 237 uA | at most 360 uA | same run, supply bench |
| powerdown_current (fast_hot, 3.6 V, 125 C) | 0.017 uA | at most 1 uA | same run, supply bench |
| npn_vce | 1.85 V (2.16 V at slow_cold) | at most 1.6 V, **missed** | same run, soa bench |
| stability_vi, _avg, _buf (worst over the corners) | 48, 70, 69 degrees | at least 45 | same run, loops bench |
| startup (worst over the corners) | 7.9 us | at most 10 us | same run, startup bench |
| sine_err_mismatch, 10 samples | -5.9 % to +3.5 % | within 3 %, **missed** (N = 16) | same run, sine bench with mismatch |
| core_law over the current grid, drawn core extracted | -1.11 % to +0.31 % (-1.19 % to +0.22 % at slow_cold, -0.71 % to +0.45 % at fast_hot) | within 2 % | `signoff run signoff/sqdiv.toml`, core bench |

Rows that are missed, and every part not built yet (the Verilog-A model, the sequencer's own bench and flow, and three of the four planted faults), are listed with their figures in signoff/pending, which CI prints.

### Simulation time

The whole circuit holds 152 npn13G2, 192 hv MOS, 314 rppd units and 11 cap_cmim (4,728 circuit equations). Its first whole transient, the sine bench at tt (500 kHz, 50 us), took 6,467 accepted and 1,043 rejected steps and 44 CPU-seconds, inside the 10,000 steps and 3 CPU-minutes budgeted for a 500 kHz run. The table gives each bench's time in `signoff run signoff/vintar.toml` on this 8-core machine, as the sum over its runs of each run's wall time with one ngspice thread a run. The whole run took 12.8 minutes and about 101 CPU-minutes.

| bench | runs | CPU-minutes | longest run |
| --- | --- | --- | --- |
| sine | 34 | 47.2 | 198 s (2 MHz) |
| wave | 9 | 39.7 | 422 s (two instances, 500 kHz) |
| wakeup | 3 | 8.8 | 203 s |
| soa | 3 | 3.2 | 73 s |
| supply | 2 | 1.4 | 42 s |
| loops | 3 | 0.7 | 16 s |
| startup | 3 | 0.3 | 6 s |

The wave bench's longest run passes the budget's 3 CPU-minutes for a 500 kHz run because it simulates the shape and its sine side by side, and the 2 MHz sine run stays inside its 4 CPU-minutes.

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | builds the sequencer for the wake-up bench, then simulates the whole circuit at typical (200 mV rms sine at 500 kHz) and prints the reading, the true RMS and the error |
| `make test` | runs the Python tests and the whole sign-off, `signoff run` on each configuration in signoff/ |

`make layout` draws the squarer/divider core into build/layout/vintar_sqdiv.gds (doc/layout.md), and `make extracted` writes its extracted netlist with selft=0 on every npn13G2, build/extracted/vintar_sqdiv_selft0.spice. `make` and `make test` run both first, since both configurations simulate that netlist. `make mismatch-corners` runs the mismatch samples at the extreme corners and records them in doc/mismatch-corners.log. `make core-idle` runs the core alone at 2 MHz and with crest-factor-3 pulses, the record of the idle-branch recovery. `make datasheet` writes doc/datasheet.md and its plot from the last whole run, and `make stimulus` regenerates benches/stimulus.inc after a change to vintar/stimulus.py.

The project needs these tools on the PATH: `signoff`, ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13 (with ngspice's d_cosim library ivlng), Magic 8.3 and KLayout 0.29 or later with its Python module (taken from PYTHON_EXE, or set KLAYOUT_PYTHON), GNU make, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages). `signoff` is the project's sign-off and is required: the last line of its output is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| path | contents |
| --- | --- |
| ip/ | one SPICE subcircuit a block, and vintar_top.spice, which only wires them |
| benches/ | ngspice decks of the benches, the stimulus include and the wake-up bench's Verilog wrapper |
| vintar/ | Python: stimulus and exact RMS, the benches' post scripts, the reading report |
| layout/ | sqdiv.tcl, the Magic script that draws the squarer/divider core, and the KLayout scripts for its kit cells and its picture |
| rtl/ | vintar_seq.sv, the wake-up sequencer |
| signoff/ | vintar.toml, sqdiv.toml, the locked limits copies and the pending list |
| tests/ | pytest tests of the measurements |
| doc/ | datasheet, design review, design failures |
