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

Every figure below comes from the schematic (no block is drawn yet), from the run `signoff run signoff/vintar.toml` (or `signoff/sqdiv.toml` for the core) named in each row, at the typical corner (tt: 3.3 V, 27 C) unless the row says otherwise. Figures at the other corners and every open item are in signoff/pending and in doc/datasheet.md.

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | builds the sequencer for the wake-up bench and the stimulus include, then simulates the whole circuit at typical (200 mV rms sine at 500 kHz) and prints the reading, the true RMS and the error |
| `make test` | runs the Python tests and the whole sign-off, `signoff run` on each configuration in signoff/ |

`make mismatch-corners` runs the mismatch samples at the extreme corners and records them in doc/mismatch-corners.log.

The project needs these tools on the PATH: `signoff`, ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13 (with ngspice's d_cosim library ivlng), GNU make, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages). `signoff` is the project's sign-off and is required: the last line of its output is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| path | contents |
| --- | --- |
| ip/ | one SPICE subcircuit a block, and vintar_top.spice, which only wires them |
| benches/ | ngspice decks of the benches, the stimulus include and the wake-up bench's Verilog wrapper |
| vintar/ | Python: stimulus and exact RMS, the benches' post scripts, the reading report |
| rtl/ | vintar_seq.sv, the wake-up sequencer |
| signoff/ | vintar.toml, sqdiv.toml, the locked limits copies and the pending list |
| tests/ | pytest tests of the measurements |
| doc/ | datasheet, design review, design failures |
