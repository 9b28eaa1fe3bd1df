Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand from the kit's model cards. A second reading of the plan and the specification added cases C1 and C2. Each finding below is kept with its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A figure names the run that made it and comes from the schematic.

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
     - wakeup bench at every corner, sequencer acting in d_cosim, reporting the later of READY and VOUT's last exit from the 2 % band. The sequencer's own bench for holds of 0, 1 and 2047 is not built yet (pending).
   * - R2
     - The core_law grid asked for Isq up to 4 mA and currents of 50 nA, where emitter resistance and collector-substrate leakage dominate.
     - Medium
     - The grid is the reachable steady state: Iden 1 to 20 uA, Ip and In from 1 uA to 3 Iden, Isq at most 90 uA. The leakage floor below 1 uA at 125 C is a stated limit.
     - core bench over that grid in the sqdiv configuration at every corner, on the schematic until the core is drawn. It still misses at fast_hot (+2.2 % at Iden = 20 uA, Ip = In = 1 uA), which is pending.
   * - R3
     - The conveyor's loop gain follows the class-AB transconductance, about 100 times from no signal to 40 uA.
     - High (stability)
     - The class-AB stage is a pair of complementary source followers at X, whose gain saturates near one, with a folded-cascode OTA; bandwidth is asked only where abs(Iin) >= 3 uA.
     - loops bench, stability_vi at Iin = 0, +/-3 uA and +/-40 uA at every corner: 48 to 113 degrees.
   * - R4
     - The model tau dy/dt = ((Gx)^2 - y^2)/y is singular at y = 0 after power-down.
     - High (model)
     - The model will integrate w = y^2, clamp it at zero and force it to zero in PD.
     - Model bench with a power-down to wake-up sequence and a zero-input start; not built yet (pending).
   * - R5
     - At fast_hot tau is 33 us and the 2f ripple at 200 kHz is 1.2 % against the 1 % stretch row.
     - Low (stretch row)
     - A post-filter of 26 rppd units and 12 pF (83 kHz) between VAVG and the buffer, outside the loop.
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
     - CPU time of each bench, from the whole-circuit run of signoff on this machine, in the README: about 101 CPU-minutes in all.
   * - R8
     - The idle branch parks at Iq^2/Ion and must recharge the loop nodes at each half cycle: about -1.35 % at 2 MHz and -1.4 % on the crest-factor-3 pulse in diode form.
     - Medium
     - Budget 0.5 % and measure the core alone first. The helper and the emitter-node Iden sink keep the loop nodes driven.
     - core_idle bench of the sqdiv configuration (make core-idle): -0.46 % (2 MHz) and -1.57 % (crest factor 3) at tt, recorded in the design failures.
   * - M1
     - The class-AB cross term is +3.0 % at 10 mV rms with Iq = 70 nA (model_10mv, stretch).
     - Low (stretch row)
     - None yet: the replica subtraction belongs with the model.
     - model_10mv, pending with the model.
   * - M2
     - Zero input gives about 10 mV at VOUT; an overdrive that clips VAVG recovers in about 93 us.
     - Low (not a row)
     - None; the datasheet is to state both.
     - Not run yet.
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
