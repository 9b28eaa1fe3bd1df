# Wake-up sequencer

The wake-up sequencer, vintar_seq (rtl/vintar_seq.sv), drives the macro's PD and FAST pins from one request of the CPU and tells the CPU when the reading is valid. It is synthesisable SystemVerilog for standard cells on the 1.2 V domain. When you raise en, the sequencer releases PD and holds the averager in fast-settle for fs_cycles clock cycles, which must cover the reference's start-up as well as the settling. It then releases FAST, waits a tail of half the hold while the averager's graded join completes, and asserts ready.

## Pins

| pin | direction | function |
| --- | --- | --- |
| clk | in | system clock, 2 MHz in the benches and 50 MHz in the flow |
| rst_n | in | asynchronous reset, active low: pd = 1, fast = 0, ready = 0 at once |
| en | in | request from the CPU, asynchronous, synchronised by two flops |
| fs_cycles[10:0] | in | fast-settle hold in clock cycles, sampled once for each request; 0 is taken as 1 |
| pd | out | to the macro's PD, 1 in power-down |
| fast | out | to the macro's FAST, 1 in fast-settle |
| ready | out | to the CPU, 1 when VOUT is a valid reading |

Every output comes straight from a flop.

## States

| state | pd | fast | ready | leaves |
| --- | --- | --- | --- | --- |
| OFF | 1 | 0 | 0 | to SETTLE on the first edge that sees the synchronised en high; the hold is sampled on that edge |
| SETTLE | 0 | 1 | 0 | to TAIL after the hold |
| TAIL | 0 | 0 | 0 | to READY after half the hold, rounded down, plus one cycle |
| READY | 0 | 0 | 1 | stays until en falls |

When the synchronised en is low, the next clock edge returns the sequencer to OFF from any state. fs_cycles is read only as the request leaves OFF, so you can change it while a request runs and the running hold does not move. The new value is taken by the next request.

## Timing

Count the rising clock edges from the rise of en, edge 1 being the first edge at which en is already high. With a hold of H cycles (H = fs_cycles, or 1 when fs_cycles is 0), the outputs change just after these edges:

| event | edge |
| --- | --- |
| pd falls, fast rises | 3 |
| fast falls | H + 3 |
| ready rises | H + floor(H/2) + 4 |
| pd rises, fast and ready fall, after en falls | 3, counted from the fall of en |

fast is therefore high for exactly H cycles, and ready rises floor(H/2) + 1 cycles after fast falls. Add up to one clock period for the time between the rise of en and edge 1.

| clock | fs_cycles | fast high | en to ready |
| --- | --- | --- | --- |
| 2 MHz | 0 or 1 | 0.5 us | 2.0 to 2.5 us |
| 2 MHz | 60 | 30 us | 46.5 to 47.0 us |
| 2 MHz | 2047 | 1023.5 us | 1536.5 to 1537.0 us |
| 50 MHz | 1500 | 30 us | 45.06 to 45.08 us |

The hold must cover the reference's start-up and the settling in fast-settle. The specification's wake-up row (at most 60 us from the request to a valid reading, at 300 mV rms and 500 kHz) is met with a 60-cycle hold at 2 MHz, which the whole-circuit wakeup bench measures with this sequencer acting in ngspice: 46.753 to 46.76 us over its four release phases at tt, with the squarer/divider core extracted and the other blocks as schematics, where READY decides and VOUT entered the 2 % band for the last time 17.7 to 21.8 us after the request. At 50 MHz, 1,500 cycles give the same 30 us of hold.

## Verification

`make logic`, or `python3 -m vintar.logic FOLDER`, compiles and runs two Icarus benches and prints `failures = N` and `x_outputs = N`. They are the logic bench of signoff/vintar.toml (rows logic_bench and logic_reset). The command exits non-zero when Icarus is missing, a bench fails to compile or run, or either line is missing, repeated or garbled.

The self-checking bench (rtl/vintar_seq_tb.sv) runs the sequencer at 2 MHz beside two copies of a discrete-time model of the macro (rtl/vintar_macro_model.sv), one with the tt and one with the slow_cold time constants. The model follows the detector's law for the mean square, (tau_eff/2) dw/dt = Vfinal^2 - w, with VOUT = sqrt(w) through the post-filter's pole, and moves nothing for the reference's start-up after PD falls. While FAST is high tau_eff is tau_fast, and after FAST falls it moves to tau with the time constant of the graded join. Vfinal is 0.6 V (300 mV rms). The bench keeps its own expected pd, fast and ready, computed from how many edges in a row have seen the synchronised request high, and compares all three every cycle. It covers:

- holds of 0, 1, 60 and 2047 from request to READY and back to OFF;
- en dropped in OFF (a request seen by one edge, and a pulse between two edges), in SETTLE, at the end of SETTLE, in TAIL and in READY, and en low for one edge only;
- rst_n asserted in OFF, SETTLE, TAIL and READY, with the outputs checked at once and en held high through it;
- fs_cycles changed just before it is sampled and at several points of a running request;
- 4,000 cycles of seeded random requests, holds and resets;
- ready never high while either model's VOUT is outside 2 % of 0.6 V, for every request whose hold is at least 60.

With holds shorter than the start-up and fast-settle, READY comes before VOUT settles (at 2 MHz a hold of 0 or 1 asserts ready within 2.5 us), so for those only the cycle timing is checked.

The reset test (rtl/vintar_seq_reset_tb.sv) starts with clk, rst_n and en unknown and fs_cycles floating, asserts rst_n before any clock edge so that no clocked path can hide an output left out of the reset, clocks the design in reset, and releases it with en low and fs_cycles still unknown. It counts each of pd, fast and ready that is unknown, at the reset and on every cycle up to 32 cycles after the release.

These benches do not cover:

- metastability of the synchroniser, or en and fs_cycles changing on the sampling edge itself;
- the synthesised netlist, whose timing is left to the flow script;
- the transistor circuit. The model's time constants are placeholders taken from the whole-circuit runs and the architecture's budget until the model bench measures them, and the whole-circuit wakeup bench is the sign-off of the wake-up time;
- final levels other than 300 mV rms, and wake-ups that do not start from zero.
