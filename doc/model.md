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

The model bench (`python3 -m vintar.modelbench`, the command bench `model` of signoff/vintar.toml) takes every parameter from runs of the transistors at the corner it runs at, through the sign-off's header and netlist, with the squarer/divider core as drawn and extracted. It shares no result with another bench and writes no cache. Its decks are benches/model_loop.inc and benches/model_core.inc.

| parameter | run | fit |
| --- | --- | --- |
| gain, voff | whole loop in fast-settle, DC inputs of +/-20, +/-50, +/-200 and +/-500 mV through the 50 ohm source, lowest first, each read over the last 2 us of its segment | least squares of VAVG = sqrt((gain x)^2 + voff^2) in relative error, x the source voltage |
| tau_fast | the same run, a step from 0.5 V to 0.2 V in fast-settle | (tau_eff/2) dw/dt = w_end - w fitted to w = VAVG^2 over the 20 us after the step |
| tau | the same run, FAST released, then a step from 0.2 V to 0.3 V | the same law over the 100 us after the step |
| t_join | the same run, the gate of the join switch after FAST falls | time constant of a first-order rise |
| tau_post, vbuf_off | the same run, VOUT against VAVG over the normal-mode step | first-order pole and offset from VAVG to VOUT |
| f_core | conveyor driving the core and its leakage and base-current return, Iden held at 8 uA a loop, ISQ on a 0.9 V source, DC input of +/-0.1 V | -3 dB frequency of the small-signal ISQ against VIN, mean of both signs |

Because the model draws no input current, the loss of the 50 ohm source against R_in (about 0.2 %) is part of gain, since x is the source voltage in the fit as in the benches.

The bench then runs the whole circuit with the sine bench's body at 200 mV rms and 500 kHz, and the model with the corner's parameters at the same point, and prints agree_pct, 100 (model / transistors - 1). It also prints the model's err_10mv_pct at 10 mV rms, and the two cases of design review R4 through the model: a power-down to wake-up sequence (model_wake_us) and a start at zero input from power-down (model_zero_mv). Any failed simulation or fit makes it exit non-zero. The figures of the last whole run, corner by corner, are in the datasheet.

The long records below take the tt parameters of the model bench: `make model-records` first runs `make model-params`, which runs the model bench at tt and writes build/model/params_tt.json.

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
| model-waveform | sine, square, triangle and pulse trains of crest factor 1.5, 2, 3, 4 and 5 at 500 kHz, each at 500 mV rms or lower so that its peak stays within 0.95 V, each with a sine of equal rms | triangle: -0.0007 %, crest factor 5: -0.0004 % |
| model-frequency | 200 mV rms sine, 20 kHz to 5 MHz | 20 kHz: -0.00003 %, 5 MHz: +0.0001 % |
| model-wakeup | hold of 1 to 120 cycles at 2 MHz, 300 mV rms at 500 kHz, four input phases an eighth of a period apart | 60 cycles: -0.009 us |

All four take about one CPU-minute together.

### Results with the tt parameters of the model bench

The figures below come from the model, from one run of `python3 -m vintar.records NAME --params FILE` for each record, with the parameters that the model bench of the whole run at commit 0919db5 took at tt from the transistors (gain 1.99984, voff 0, tau 36.6 us, tau_fast 5.67 us, f_core 29.2 MHz, t_join 12.0 us, tau_post 3.36 us, vbuf_off -0.056 mV), written to FILE from that bench's log as `make model-params` writes it. The CSV files hold every point.

| sine at 500 kHz | 10 mV | 25 mV | 50 mV | 200 mV | 500 mV | 1 V |
| --- | --- | --- | --- | --- | --- | --- |
| error, % (model) | -0.31 | -0.14 | -0.08 | -0.04 | -0.03 | -0.03 |

The fit gives voff = 0, since the whole loop's DC levels from 20 to 500 mV hold their gain within 0.2 %. The transistors read -0.39 % at 25 mV rms in the same whole run (conformance, tt). At fast_hot the model bench fits voff = 9.3 mV, and the model then reads +10.5 % at 10 mV rms (model_10mv); the model has no idle-branch dynamics, so its small-signal figures rest on that one DC offset. Inputs above 707 mV rms exceed the pin's range, which the model does not clip.

| shape at 500 kHz | square | triangle | crest 1.5 | crest 2 | crest 3 | crest 4 | crest 5 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| against a sine of equal rms, % (model) | -0.31 | -0.003 | -0.37 | -0.50 | -0.91 | -1.50 | -2.29 |

The waveform losses come from the core's pole alone, which removes part of the 10 ns edges and of the narrow pulses' harmonics. The transistors lose more on the crest-factor-3 pulse (crest3_vs_sine in the datasheet), from the idle branch's recovery.

| 200 mV rms sine | 20 kHz | 50 kHz | 200 kHz | 500 kHz | 1 MHz | 2 MHz | 5 MHz |
| --- | --- | --- | --- | --- | --- | --- | --- |
| error, % (model) | -0.31 | -0.07 | -0.03 | -0.04 | -0.08 | -0.26 | -1.46 |

Above 500 kHz the reading follows the pole, 1/sqrt(1 + (f/f_core)^2). At 20 kHz the mean square carries a large ripple at 40 kHz, and the root of a rippling mean square reads low.

With the sequencer's timing at a 2 MHz clock (READY half the hold plus one cycle after FAST falls), the model's wake-up is 47.0 us at a hold of 60 cycles, decided by READY, with VOUT inside the 2 % band from 18.4 us; a hold of 80 cycles gives 62 us, and a hold of 1 cycle 41.5 us, decided by the slow settling after a fast-settle that ends at once. The model starts averaging as soon as PD falls, without the reference's start-up, so it is optimistic for short holds.

## Limits of the model

The model has no input resistance, no clipping at the pin's range or at the averager's headroom, no class-AB cross term or idle-branch recovery, no leakage and no noise. Its parameters are constant over amplitude, so the conformance error of the transistors at low amplitude appears only through voff. Its start-up after PD is immediate.
