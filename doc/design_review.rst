Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand from the kit's model cards. A second reading of the plan and the specification added cases C1 and C2, a review of the first landing findings L1 to L9, a review of the revised plan V1 to V5, a review of the landed design T1 to T11 and a review of the plan revised after it W1 to W5. Rows T6 to T9, T11 and W2 to W4 are open: their fixes are planned and not built. Each finding below is kept with its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. Figures in rows R1 to C2 come from the first cut's schematic; figures in rows L1 to V5 come from the whole run with the drawn core extracted, and figures in rows T1 to W5 from single bench runs (signoff sim, one corner each) named in doc/core_idle.md, doc/layout.md and doc/failures.md, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The fast-settle count starts when PD falls, so a 24-cycle hold spends most of itself on bias start-up; VOUT is 26 % low when READY rises and reaches the 2 % band at 60.6 us (tt) and 73 us (slow_cold).
     - High (binding row)
     - The hold is 60 cycles of the 2 MHz bench clock and covers start-up and settling; fs_cycles has 11 bits; a post-filter after VAVG; READY follows a counted tail (C1).
     - wakeup bench at every corner, sequencer acting in d_cosim, reporting the later of READY and VOUT's last exit from the 2 % band. The logic bench checks the hold and the tail cycle by cycle for holds of 0, 1, 60 and 2047 (doc/sequencer.md).
   * - R2
     - The core_law grid asked for Isq up to 4 mA and currents of 50 nA, where emitter resistance and collector-substrate leakage dominate.
     - Medium
     - The grid is the reachable steady state: Iden 1 to 20 uA, Ip and In from 1 uA to 3 Iden, Isq at most 90 uA. The leakage floor below 1 uA at 125 C is a stated limit.
     - core bench over that grid in the sqdiv configuration at every corner, on the extracted core (SIGNOFF PASS), after the leakage cancellation of L5 and V3; make crossings runs it at four crossings of the ranges.
   * - R3
     - The conveyor's loop gain follows the class-AB transconductance, about 100 times from no signal to 40 uA.
     - High (stability)
     - The class-AB stage is a pair of complementary source followers at X, whose gain saturates near one, with a folded-cascode OTA; bandwidth is asked only where abs(Iin) >= 3 uA.
     - loops bench, stability_vi at Iin = 0, +/-3 uA and +/-40 uA at every corner: 48 to 113 degrees.
   * - R4
     - The model tau dy/dt = ((Gx)^2 - y^2)/y is singular at y = 0 after power-down.
     - High (model)
     - model/vintar.va integrates w = y^2 with (tau_eff/2) dw/dt = (gain x)^2 + voff^2 - w, clamps it at zero, forces it to zero in PD, and takes y = sqrt(w + y0^2) - y0 with y0 = 1 uV, so that dy/dw stays finite at w = 0.
     - The model bench runs, at every corner, a power-down to wake-up sequence (model_wake_us) and a zero-input start from power-down (model_zero_mv) through the model with the corner's parameters; either fails the bench on any ngspice error or time step too small. tests/test_model.py starts the model at zero input with voff = 0.
   * - R5
     - At fast_hot tau is 33 us and the 2f ripple at 200 kHz is 1.2 % against the 1 % stretch row.
     - Low (stretch row)
     - A post-filter of 26 rppd units and 12 pF (83 kHz) between VAVG and the buffer, outside the loop. It first hung on the joined node VHOLD, inside the loop, where its 12 pF made tau 59 us; it is now driven by the fast-settle follower's output, and tau is R_avg C_avg = 40 us.
     - ripple_200k at every corner; the wakeup bench includes the filter's delay.
   * - R6
     - Ten mismatch samples against 1.4 % systematic error and 1.0 % sigma fail half the time.
     - High (binding row)
     - The plan is N = 128 units a loop device and 0.5 % systematic error at tt. The first cut has N = 16, so its sigma is about three times the plan's.
     - sine_err_mismatch, 10 fixed seeds at 200 kHz and 2 MHz; pending at N = 16.
   * - R7
     - 70 runs at 4 CPU-minutes exceed the 200 CPU-minute budget; the longest transient was 27,000 steps.
     - Medium (CI time)
     - Benches start in fast-settle, release it at an input zero crossing near 30 us and read 10 us of whole periods from 40 us; steps are 1/200 of the input period.
     - CPU time of each bench in the README. The last landing's .ci/run took 148.5 CPU-minutes; with the model, logic and flow benches, the two new faults and the KLU solver, this landing's .ci/run took 230.5 CPU-minutes on an idle machine, over the 180 budgeted (signoff/pending, ci_cpu).
   * - R8
     - The idle branch parks at Iq^2/Ion and must recharge the loop nodes at each half cycle: about -1.35 % at 2 MHz and -1.4 % on the crest-factor-3 pulse in diode form.
     - Medium
     - Budget 0.5 % and measure the core alone first. The helper and the emitter-node Iden sink keep the loop nodes driven.
     - core_idle bench of the sqdiv configuration (make core-idle): -0.46 % (2 MHz) and -1.57 % (crest factor 3) at tt, recorded in the design failures.
   * - M1
     - The class-AB cross term is +3.0 % at 10 mV rms with Iq = 70 nA (model_10mv, stretch).
     - Low (stretch row)
     - None: the class-AB cross term is not subtracted. The model's voff is fitted to the whole loop's DC levels from 20 to 500 mV, where the cross term is small.
     - model_10mv (stretch, printed) from the model bench at every corner.
   * - M2
     - Zero input gives about 10 mV at VOUT; an overdrive that clips VAVG recovers in about 93 us.
     - Low (not a row)
     - None; the datasheet states both from transistor runs.
     - make apps (benches/apps.sp at tt, doc/apps.log): overdrive recovery and the zero-input output.
   * - M3
     - The level shifter at VDDD = 1.08 V with slow hv MOS at -40 C could not be judged from the model cards.
     - Medium
     - hv inverter and latch sized for it.
     - Level-shifter bench at slow_cold and fast_hot while designing (delays below 5 ns); every whole-circuit bench at slow_cold drives PD and FAST through it.
   * - C1
     - Releasing FAST near a ripple peak freezes up to 7 % (200 kHz) of error on C_avg, which the post-filter passes; VOUT leaves the 2 % band after READY. The wakeup bench's clock is locked to its input, which fixes the release phase.
     - High (binding row)
     - The sequencer adds a counted tail of half the hold, plus one cycle, between FAST falling and READY.
     - wakeup bench at every corner (one release phase): 46.5 us. The wave bench releases FAST where each input's ripple crosses its mean. Several phases, and a figure that fails when VOUT leaves the band at or after READY, are not built yet (pending).
   * - C2
     - With 1.5 % systematic error allowed at slow_cold and fast_hot and 0.8 % sigma, only 1.9 sigma remain at those corners, and the mismatch run is at tt alone.
     - Medium
     - The budget for systematic error becomes 0.6 % at every corner. A make target (mismatch-corners) runs the mismatch samples at slow_cold and fast_hot and records them.
     - make mismatch-corners, recorded in doc/mismatch-corners.log: sigma 3.2 % at slow_cold and 2.8 % at fast_hot, worst sample -6.7 % (slow_cold, 2 MHz), on the schematic at N = 16. The budget is not met yet; sine_err_mismatch stays pending.
   * - L1
     - `make` on a fresh clone read `--at fin=500e3,arms=0.2` as two values of fin, ran 33 runs with mismatch samples, and stopped with exit 2.
     - High (first use)
     - `make` runs one sine run at one point with no samples, and installs the Python packages it needs. .ci/run runs `make` before `make test`, as a new user would.
     - .ci/run on a clean clone: `make` prints the reading, the true rms and the error.
   * - L2
     - Readings were taken about 10 us after the release of FAST, while the output still moved, and fast-settle had a gain of its own.
     - High (every error row)
     - Fast-settle changes the capacitance only: C_avg/8 stays on VAVG and 7/8 is held by a follower, joined on a 12 us gate edge. Every post script that reads a mean fails when its last window differs from the one before by more than 0.05 % of reading. The loop still left fast-settle 0.4 % (500 kHz) to 2 % (200 kHz) high, because the a mirror and the Iden path lag at the ripple's frequency (found by replacing each with a controlled source); the divisor and the follower now see VAVG through low-pass filters, and the readings are taken 14 to 30 us after the release (74 us at 25 and 50 mV rms and for the 500 mV rms waveforms).
     - tests/test_post.py and tests/test_measure.py (drifting records of either sign must fail); sine, wave and wakeup benches at every corner.
   * - L3
     - Mismatch came mostly from the averager's one-unit a = 1/32 output in weak inversion.
     - High (binding row)
     - A table of each block's share (doc/mismatch.md), then the a mirror at 7u/14u a unit, the Iden copies at 42u/7u and 64u/16u, the conveyor pair at 32u/4u: the averager's lines add up to 0.33 % against 0.35 %. The V-to-I conveyor (1.23 %) and the npn13G2 arrays now dominate, so the whole reading is still 2.26 % against 0.8 %.
     - benches/mismatch_dc.py (DC input through the whole loop, mismatch in one block at a time, 10 seeds, tt); sine_err_mismatch, pending.
   * - L4
     - At N = 128 a 500 kHz sine run costs 3.0 times N = 16, and CI would pass 120 minutes on 2 cores.
     - High (CI time)
     - N = 32. Only the measured nodes are saved, the wave bench runs one instance twice in one deck, and the wake-up bench runs one instance through four wake-ups with the clock inside the logic. With the fast-settle offset mended, the readings are taken 14 to 30 us after the release (74 us in a few cases) instead of 48 to 110 us, and the steps come from the convergence runs (1/250 of the period at 2 MHz, 1/200 below). The previous landing's .ci/run took 148.5 CPU-minutes (189 and 200 in the two before it, the second with the same decks). The transient benches other than the loop and wave benches now use KLU, about a fifth faster for the same readings. This landing's .ci/run took 230.5 CPU-minutes on an idle machine, over the budget: it is pending (ci_cpu), with ten recorded attempts.
     - README timing section.
   * - L5
     - Collector-substrate leakage of about 160 pA a unit put +9.6 % on core_law at fast_hot (N = 64).
     - Medium (core_law)
     - Leakage replicas in the dummy ring, biased like the arrays by an nMOS cascode, with a pMOS mirror (vintar_sqaux) returning their current into ISQ, into each input and into each A node.
     - core_law at every corner on the extracted core (sqdiv, SIGNOFF PASS): -0.73 % to +0.40 % at fast_hot, the leakage point +0.08 %.
   * - L6
     - VOUT reached 0.78 V (tt) and 3.0 V (fast_hot) while PD was held during a VDDA ramp with VDDD low.
     - High (ADC input)
     - The level shifter's latch powers up in power-down, set by a capacitor from each latch node to the rail it must take.
     - startup bench (whole macro held in power-down through a ramp) and wakeup bench: both fail when VOUT exceeds 0.1 V before PD is released.
   * - L7
     - A release of FAST at a phase the bench did not tune froze ripple on C_avg.
     - High (wakeup, every reading)
     - The capacitance-only fast-settle with a graded join; every bench releases FAST at a fixed 28 us.
     - wakeup bench: one instance woken four times, the input's phase stepped an eighth of its period in each power-down, failing when VOUT leaves the 2 % band at or after READY: 46.76 us at every corner and phase, met. A request whose VOUT still drifts at the end of its hold reports its hold plus a window as a lower bound.
   * - L8
     - The loops bench loaded the conveyor with a copy of a 16-unit core.
     - Medium
     - The loops bench loads the conveyor with vintar_sqdiv and vintar_sqaux, fed as the averager feeds them.
     - stability_vi at every corner.
   * - L9
     - The beta helper saw 2.16 V and Q2 1.68 V at slow_cold.
     - High (npn_vce)
     - A clamp keeps each node B one VBE below V2, the helper sink is an eighth of the stack current, and each Q2 array collects through a diode of a quarter of its units.
     - npn_vce at every corner (soa bench, last .ci/run): 1.538 V worst (slow_cold, the core's helper sink on BN), 1.344 V at tt, 1.051 V at fast_hot; at the crossings (make crossings, doc/crossings.log).
   * - V1
     - A graded release of the first cut's fast-settle passed through states of several times the gain.
     - High (wakeup)
     - As L2: the gain elements never change; only capacitance is joined.
     - wakeup bench at every corner; fault_model leaves C_avg/2 on VAVG in fast-settle instead of C_avg/8: the model bench's tau_fast moves from 5.7 to 20.7 us (tt), and the wakeup row fails, since VOUT still drifts at the end of each request's hold.
   * - V2
     - Release phases a whole clock cycle apart sample only two points of the ripple.
     - High (wakeup)
     - The input's phase steps by an eighth of its period (0.25 us at 500 kHz) between wake-ups, so the release meets four points of the 2f ripple. The clock stays a 2 MHz clock.
     - wakeup bench, four wake-ups at every corner, judged by the worst.
   * - V3
     - No N meets both core_law and the mismatch line without cancelling the leakage.
     - Medium
     - Replicas as in L5; the grid is not narrowed.
     - core_law at every corner, schematic and extracted.
   * - V4
     - The systematic lines of the budget did not add up.
     - Medium
     - The budget is kept per corner in the architecture. The measured whole reading is in the README; the 2 MHz line is not met extracted at fast_hot (sine_err, pending).
     - sine_err, sine_err_mismatch, make mismatch-corners.
   * - V5
     - At N = 128 the priced benches passed 180 CPU-minutes.
     - High (CI time)
     - N = 32, from the measured cost of a 2 MHz run at 64 (about 6 CPU-minutes) and the drawn core's wiring at 2 MHz. The previous landing's .ci/run took 148.5 CPU-minutes; this landing's .ci/run took 230.5 with the model bench and fault_model, over the budget (pending); the 13 sine runs at 2 MHz take about two thirds of the sine bench.
     - README timing table from the whole run.
   * - T1
     - Each loop idles for half a period and its nodes discharge, so the signal recharges them at every half-cycle; the output lost about 2.5 mV at 25, 50 and 100 mV rms (-5.50, -2.47 and -1.04 %), -2.06 % at 2 MHz (tt) and -3.54 % (fast_hot). The conveyor's idle current was 5.4 nA at tt, set by the body effect of the pull follower's n-well.
     - High (conformance, sine_err at 2 MHz, crest3_vs_sine)
     - The core's nets first (T4). The conveyor's output is now a translinear class-AB stage: the OTA's output branch is split across a stack of 24 follower units each side (GN to M to GP), so the OTA's own current turns each follower on as hard as off, and Iq is the stack current over 24 (176, 114 and 291 nA at tt, slow_cold and fast_hot). A first cut with 160 nA diode shifters read -17.5 % at 2 MHz and is not kept (doc/failures.md). The floor 2 Iq^2/Iden is taken out by vintar_sqfloor (W5). The copy mirrors are half as wide and long as before, which took 4 to 7 ns off the turn-on at a pulse edge and about doubles their mismatch sigma (T11). Iq was set by the corner window; only two stack currents (4.4 and 3.9 uA) were compared against the 2 MHz and 25 mV readings (doc/conveyor.md).
     - vi_dc bench at every corner (project rows vi_idle and vi_product_law); sine bench: conformance and sine_err in the README's results; crest3_vs_sine (wave bench), doc/crest.md.
   * - T2
     - benches/core_idle.sp drove the core from ideal class-AB currents with Iq = 70 nA and an ideal VQL, so the conveyor's part of the loss never entered that record.
     - Medium (record)
     - core_idle now chains vintar_ref, vintar_vi, the core, vintar_sqaux and vintar_avg (real VQH, VQL and Iden, FAST held), and reads the loss against the core's own inputs and against (Ip - In)^2/Iden; the ideal-source bench is kept as core_idle_ideal, the core's own record.
     - make core-idle at every corner (doc/core_idle.md).
   * - T3
     - The Q4 base-current return ran its 1:9 mirror on the base current alone and returned only the mean: on 200 ns pulses it left Q3 49.6 nA at 30 uA and 140.6 nA at 90 uA (tt).
     - Medium (crest3_vs_sine)
     - The return carries a standing current of Iden/168, from an Iden/21 copy in the averager, and nine matched sinks take its copy out of node C, so its mismatch is a gain error. The gap is -6.2 and +9.4 nA at tt.
     - sqaux_return bench (the return alone on 200 ns pulses) at every corner; core_law; crest3_vs_sine (wave bench, still pending).
   * - T4
     - The drawn core coupled the loops' nets: AP and AN 235 fF, BP and BN 266 and 283 fF, 2.16 pF of wiring; AP-AN, IDENP-IDENN and BN-CP 24 fF, IP-IN 38 fF.
     - High (sine_err at 2 MHz)
     - Redrawn: one trunk a net on its loop's side spanning only its rails, rails trimmed, vertical Q1/Q2 and Q3/Q4 pairs with short links, one base rail for Q2 and Q3, a VSSA line between the loops, the MIM off the array, and a centroid check in the script that stops on an off-centre loop device or unequal second moments. Wiring 1.32 pF, AP and AN 116 and 111 fF, B nets 137 and 130 fF (above the 120 fF estimated), largest coupling between the loops 0.06 fF.
     - sqdiv configuration (DRC, LVS, core_law at three corners, layout fault): SIGNOFF PASS. Capacitance table from `python3 -m vintar.layoutcap` in doc/layout.md; core_idle_ideal at 2 MHz +0.28 % (tt) against -2.15 %.
   * - T5
     - Q3 might saturate at slow_cold full scale, since the soa bench checked only the largest VCE.
     - Medium (risk)
     - The soa bench also prints the smallest VCE of any Q2 and Q3 unit on a full-scale sine and on crest-factor-3 pulses, held by the project row npn_vce_low at 0.2 V. Q3 keeps 0.34 V or more, so VQL did not move. Q2 of the p loop dips for about 100 ns after each crest-factor-3 pulse falls: 0.152 V at fast_hot on the previous drawing (single soa run), 0.179 V on the present design in the last .ci/run.
     - soa bench at every corner: npn_vce_low missed, 0.179 V (fast_hot), 0.33 V (tt), 0.44 V (slow_cold), in the last .ci/run; listed in signoff/pending.
   * - T6
     - The model's parameters are fitted from the whole macro (benches/model_loop.inc instantiates vintar_top), so model_agreement compares the macro with itself.
     - High (model_agreement)
     - Open: each parameter is to come from a block deck of its own at the corner (the architecture, Model, logic and layout).
     - Open. model_agreement at every corner still runs on the macro-fitted parameters.
   * - T7
     - fault_model is caught by the transistor row wakeup, so the model bench never runs under it, and it reruns the wake-up bench at every corner (29 CPU-minutes).
     - Medium (planted fault, CI time)
     - Open: the model is to carry t_start and print its own wake-up time under a project row, and the fault is to become the join switch driven from the power-down level.
     - Open. fault_model still rests on spec:wakeup.
   * - T8
     - tests/test_logic.py repeats the sign-off's logic rows; three checks of the sequencer bench compare the bench's own hold; agreement, the time table and the flow's violation sum have no test of both orders.
     - Medium (tests)
     - Open.
     - Open.
   * - T9
     - doc/convergence.log, doc/model.md's halving table and the sequencer's macro-model constants do not match their runs; the supply bench reads the power-down current before it settles.
     - Medium (documents)
     - Open.
     - Open.
   * - T10
     - CI took 230.5 CPU-minutes; the wave bench waited 74 us at slow_cold only, chosen by the supply, for a dip when C_avg is joined; fault_model reruns the wake-up bench.
     - High (CI time)
     - The dip was the fast-settle follower still slewing at the release (0.5 uA tail on 3.6 pF); with a 2 uA tail it fell from 0.81 % to about 0.15 %, and the wave bench reads square and triangle 36 us after the release at every corner. The faster follower leaves the crest-factor-3 shape relaxing longer, so that shape reads 64 us after the release. fault_model and the rest of the CPU budget are open.
     - README timing table from the last .ci/run: 207.4 CPU-minutes against 230.5 before; ci_cpu pending.
   * - T11
     - At N = 32 the npn13G2 line alone is 1.25 % sigma and the conveyor's copy mirrors 1.23 %, so ten samples cannot all stay inside 3 %.
     - High (sine_err_mismatch)
     - Open: N and the conveyor's copies are to be chosen from the priced CPU table and the mismatch budget (the architecture, Budgets). The copy mirrors were since made half as wide and long for a faster restart at a pulse edge (T1), which about doubles their share of the spread.
     - Open. sine_err_mismatch stays pending.
   * - W1
     - The idle current alone does not remove the crossover loss at 2 MHz: the core alone lost -2.14 % with 5 nA and -2.04 % with 200 nA.
     - High (sine_err at 2 MHz)
     - The core's nets (T4): on the redrawn core the ideal-source bench reads +0.27 % (5 nA) and +0.34 % (200 nA) at 2 MHz (tt), against -2.17 and -2.06 % on the previous drawing.
     - core_idle_ideal at every corner; sine_err at 2 MHz, met in the last .ci/run (-2.09 % worst, fast_hot).
   * - W2
     - At N = 64 the budget's own lines give 1.07 % sigma, so ten fixed samples pass only with the 2 MHz systematic error at 0.55 % or less at tt.
     - High (sine_err_mismatch)
     - Open: the budget is stated for ten fixed draws at both frequencies; the copy mirrors' 0.4 % is a requirement of the conveyor.
     - Open.
   * - W3
     - At N = 64 the present benches would take about 289 CPU-minutes.
     - High (CI time)
     - Open: price every bench first, then cut runs and their length as well as the cost of a step.
     - Open. ci_cpu stays pending.
   * - W4
     - Half of C_avg left on VAVG wakes the model in 37 to 50 us, inside the limit, so a model wake-up row would not catch that slip.
     - Medium (planted fault)
     - Open: the planted slip is to become the join switch driven from the power-down level, which leaves the whole of C_avg on VAVG.
     - Open.
   * - W5
     - The floor cancellation needs the followers deep in weak inversion; at an inversion coefficient of 0.01 the replica over-cancels by 0.25 % of reading.
     - Medium (conformance)
     - The followers are 56u/0.7u and 196u/0.7u, at an inversion coefficient of about 0.005 at Iq (estimated from a gm/Id sweep of 10u/0.5u devices). A zero-signal replica of the output stage feeds vintar_sqfloor, which divides by its own sink of the Iden mirror and sources 2 Iq^2/Iden into ISQ. The floor loop runs only while the main stage carries its idle current (a sense of Ip + In against the replica's Iq), and power-down holds it off, so it never gives more than the main loops from power-down through wake-up.
     - vi_dc bench at every corner (floor_residual_25mv at tt, floor_residual_200mv at every corner); startup bench at every corner (floor_below_main, the least per-period mean of the main loops' Isq less the floor loop's output).
   * - X1
     - Pulses below VCM read -6.54 % (tt), and 2 MHz -4.02 % at slow, 2.7 V, 125 C: the follower gates rose on 3.9 uA.
     - High
     - A top mirror drives both gates with up to 20 uA.
     - wave bench, shape 4; sine_err_slow_hot.
   * - X2
     - vintar_sqfloor's Q2 pair reached 2.36 V in power-down and wake-up: CF and INR floated, B sat at VSSA.
     - High
     - Power-down clamps on IPR, INR and CF; a long diode from VQH to B.
     - soa bench, every npn13G2, every corner.
   * - X3
     - Waking after power-down from the active state, INR lifted vintar_sqfloor's CF before IPR turned Q2 on: 1.689 V (tt).
     - High
     - A second helper from INR, so B follows the higher replica current.
     - soa bench's second wake-up, every corner.
