# VINTAR behavioural model

The Verilog-A model (model/vintar.va, compiled by OpenVAF with `make model` into build/model/vintar.osdi) solves the implicit RMS equation of the macro in continuous time. It integrates the mean square w = y^2 instead of y, because the equation in y has an infinite derivative and a zero Jacobian at y = 0, which is where every wake-up from power-down starts.

## Equations

The differential input x = V(vin, vcm) passes a first-order pole at f_core, which stands for the conveyor's and the core's bandwidth:

    x_c + dx_c/dt / (2 pi f_core) = x

The mean square follows the averager, with the offset voff added in quadrature:

    (tau_eff / 2) dw/dt = (gain x_c)^2 + voff^2 - w

While PD is high, w is pulled to zero with a time constant of 10 ns instead. The output of the root is

    y = sqrt(max(w, 0) + y0^2) - y0,   y0 = 1 uV

The floor y0 keeps dy/dw at most 1/(2 y0) at w = 0, so the Jacobian stays finite after power-down. It reads 1 uV low, which is 0.005 % of a 10 mV rms reading. Because the right-hand side relaxes w towards a value that is never negative, w can leave zero only upwards, and the clamp guards against an integration overshoot alone.

VOUT is y through the post-filter pole tau_post, plus the buffer's offset vbuf_off. While PD is high, the post-filter node is discharged and VOUT is pulled to vss.

FAST changes only the averaging time constant, as the averager does, which keeps C_avg/8 on its node and joins the other 7/8 through a slow edge after fast-settle. An internal state j (0 to 1) gives

    tau_eff = tau_fast + (tau - tau_fast) j

While FAST is high, j falls to zero within 10 ns. After FAST falls, j rises to one with the time constant t_join, a first-order move. PD and FAST are read against vlogic/2 through a tanh of 20 mV width, so the model has no events and no discontinuity.

| pin | function |
| --- | --- |
| vin, vcm | input and its common mode; no current is drawn |
| pd, fast | logic levels against vss |
| vout | output, an ideal source against vss |
| vss | reference |

## Parameters

| parameter | unit | meaning | nominal set |
| --- | --- | --- | --- |
| gain | V/V | VOUT over the input's rms | 1.99 |
| voff | V | offset added in quadrature to gain x | 2 mV |
| tau | s | averaging time constant, normal mode (the mean square settles with tau/2) | 40 us |
| tau_fast | s | averaging time constant in fast-settle | 5 us |
| f_core | Hz | bandwidth of the conveyor and core | 30 MHz |
| t_join | s | time constant of the join of 7/8 of C_avg after FAST falls | 2 us |
| tau_post | s | post-filter pole (rppd 160 kohm, cmim 12 pF) | 1.9 us |
| vbuf_off | V | offset of the buffer, added to VOUT | 0 |
| vlogic | V | logic high level of PD and FAST (VDDD) | 1.2 V |

The nominal set is in tests/cases/model_params_nominal.json, written as the model bench prints its figures (gain, voff_mv, tau_us, tau_fast_us, f_core_mhz, t_join_us, tau_post_us, vbuf_off_mv). It is a placeholder close to the design at tt, not a fit.

## Taking the parameters from block runs

Each parameter is meant to be taken from a short run of the blocks at the corner where the model is used, through the sign-off's header and netlist.

| parameter | run | fit |
| --- | --- | --- |
| vbuf_off | buffer with its real load, VFILT held at a reading near 0.4 V | VOUT - VFILT |
| gain, voff | whole loop with DC inputs of both polarities (for example 0, +/-50, +/-200 and +/-400 mV through the 50 ohm source) | straight line of (VOUT - vbuf_off)^2 against x^2: slope gain^2, intercept voff^2 |
| tau, tau_fast | averager driven by a step of its input current, FAST held low and then high | slope of ln(w_end - w) against time, with w = VAVG^2, is -2/tau_eff |
| t_join | the same step with FAST released at the step | time constant of tau_eff's move from tau_fast to tau |
| f_core | conveyor and core with sines at a low frequency and at 2 MHz | ratio r of their mean squares of Ip and In, f_core = f / sqrt(1/r - 1) |
| tau_post | post-filter with a step of VAVG | time constant of its output |

Because the model draws no input current, the loss of the 50 ohm source against R_in (about 0.2 %) is part of gain when x is taken as the source voltage, as the benches apply it. Take x the same way in every run.

## Running the model

vintar/model.py writes a plain ngspice deck, runs ngspice in batch and reads VOUT. The input is applied through 50 ohm on top of VCM = 1.65 V (also through 50 ohm), as in the benches, with the 5 pF ADC load on VOUT. Every function raises `ModelError` (a `measure.MeasureError`) on a non-zero exit, on any ngspice log line that reports an error, a time step too small or an aborted run, on a missing or garbled output file, and on a record that ends before its stop time. It never returns a default.

| function | returns |
| --- | --- |
| `Params(gain, voff, tau, tau_fast, f_core, t_join, tau_post, vbuf_off, vlogic=1.2)` | parameters in SI units; `Params.load(path)`, `Params.from_lines(text)` and `Params.from_figures(dict)` take the model bench's figures |
| `run(params, workdir, stimulus, tstop, tmax, pd=None, fast=None)` | time and VOUT arrays; stimulus is a number (DC), a `Sine(vrms, fin, delay)`, a `vintar.stimulus.Wave` (repeated) or (time, volts) pairs; pd and fast are 0, 1 or (time, level) pairs with 10 ns edges |
| `reading(params, workdir, shape, vrms, fin)` | settled reading in V and its error in % against 2 x the exact rms; shape is sine, square, triangle or crestN, a zero-mean pulse train of crest factor N |
| `wake_case(params, workdir)` | seconds from the fall of PD to the last exit of VOUT from the 2 % band around its final value, 300 mV rms at 500 kHz, FAST held for 60 cycles of 2 MHz |
| `zero_start_case(params, workdir)` | final VOUT in V with zero input after power-down and a wake-up; it must be voff + vbuf_off less 1 uV |

A reading starts powered up in fast-settle, releases FAST at 30 us, runs for 10 averaging time constants (5 tau) and reads the mean of the last window of whole periods of at least 5 us, which must differ from the window before by less than 0.05 %. The maximum step is 1/200 of the input period, at most 50 ns, and for an input with corners (every shape but the sine) also at most a quarter of 1/(pi f_core), half the core pole's time constant. The solver runs with a relative tolerance of 1e-5, and halving it to 1e-6 moved the 200 mV, 500 kHz, 5 MHz and 20 kHz readings by 0.0002 % at most. A run of a reading takes under a second.

## Records

The long sweeps are make targets that are not run in CI. Each writes doc/model-NAME.csv and a log line a point into doc/model-NAME.log, both headed by the command and the parameter set, and exits with an error after writing when a point has failed. Give another parameter set as `make model-records PARAMS=file.json`. Each record also runs its hardest point again at half the step and logs the change.

| target | sweep | halving check |
| --- | --- | --- |
| model-amplitude | sine at 500 kHz, 10 mV to 1 V rms | 10 mV: -0.00002 % |
| model-waveform | sine, square, triangle and pulse trains of crest factor 1.5, 2, 3, 4 and 5 at 500 kHz, each at 500 mV rms or lower so that its peak stays within 0.95 V, each with a sine of equal rms | triangle: -0.0007 %, crest factor 5: -0.0005 % |
| model-frequency | 200 mV rms sine, 20 kHz to 5 MHz | 20 kHz: -0.00003 %, 5 MHz: +0.0001 % |
| model-wakeup | hold of 1 to 120 cycles at 2 MHz, 300 mV rms at 500 kHz, four input phases an eighth of a period apart | 60 cycles: -0.003 us |

All four take about one CPU-minute together.

### Results with the nominal set

The figures below come from the model, from one run of `make model-records` with the nominal set (gain 1.99, voff 2 mV, tau 40 us, tau_fast 5 us, f_core 30 MHz, t_join 2 us, tau_post 1.9 us, vbuf_off 0). They show the model's own behaviour with a placeholder set and say nothing about the transistors until the set comes from the model bench. Errors are against 2 x the exact rms, so the gain of 1.99 alone gives -0.5 %.

| sine at 500 kHz | 10 mV | 20 mV | 50 mV | 200 mV | 500 mV | 1 V |
| --- | --- | --- | --- | --- | --- | --- |
| error, % | -0.02 | -0.39 | -0.50 | -0.51 | -0.51 | -0.51 |

At 10 mV rms the offset in quadrature (+0.5 %) cancels the gain. Inputs above 707 mV rms exceed the pin's range of VCM +/- 1.0 V peak, which the model does not clip.

| shape at 500 kHz | rms | error, % | against a sine, % |
| --- | --- | --- | --- |
| square | 500 mV | -0.81 | -0.30 |
| triangle | 500 mV | -0.52 | -0.002 |
| crest factor 1.5 | 500 mV | -0.87 | -0.35 |
| crest factor 2 | 473 mV | -0.99 | -0.48 |
| crest factor 3 | 314 mV | -1.38 | -0.87 |
| crest factor 4 | 234 mV | -1.95 | -1.44 |
| crest factor 5 | 186 mV | -2.70 | -2.20 |

The waveform losses come from the core's pole alone, which removes part of the 10 ns edges and of the narrow pulses' harmonics.

| 200 mV rms sine | 20 kHz | 50 kHz | 200 kHz | 500 kHz | 2 MHz | 3 MHz | 5 MHz |
| --- | --- | --- | --- | --- | --- | --- | --- |
| error, % | -0.74 | -0.54 | -0.50 | -0.51 | -0.72 | -0.99 | -1.85 |

Above 500 kHz the reading follows the pole, 1/sqrt(1 + (f/f_core)^2). At 20 kHz the mean square carries a ripple of 20 % at 40 kHz, and the root of a rippling mean square reads low by about r^2/16, 0.24 %.

| hold, cycles of 2 MHz | 1 | 4 | 8 | 12 | 16 | 20 | 60 | 80 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| READY after en, us | 2.5 | 5.0 | 8.0 | 11.0 | 14.0 | 17.0 | 47.0 | 62.0 |
| VOUT inside 2 % after en, us | 62.4 | 51.1 | 38.1 | 26.1 | 17.1 | 14.2 | 13.4 | 13.4 |
| wake-up, us | 62.4 | 51.1 | 38.1 | 26.1 | 17.1 | 17.0 | 47.0 | 62.0 |

The wake-up time is the later of READY and VOUT's last exit from the 2 % band, counted from the rise of en. The sequencer (rtl/vintar_seq.sv) drops PD three clock cycles after en at the latest, drops FAST `hold` cycles after PD, and raises READY floor(hold/2) + 1 cycles after FAST. The model starts averaging the moment PD falls, while the circuit first spends a few microseconds starting its reference and bias, so the model's settling is shorter than the circuit's for short holds. With the nominal set, every hold of the record from 2 to 60 cycles meets the specification's 60 us, the 60-cycle hold of the benches gives 47.0 us, set by READY, and READY alone passes 60 us for holds above 77 cycles.

## Limits of the model

The model has no input resistance, no clipping at the pin's range or at the averager's headroom, no class-AB cross term or idle-branch recovery, no leakage and no noise. Its parameters are constant over amplitude, so the conformance error of the transistors at low amplitude appears only through voff. Its start-up after PD is immediate.
