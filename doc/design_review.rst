==========================================
Azote-Quad design review findings
==========================================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
and who reported faults that they could show with a failing case. The table gives each finding,
its severity, the fix taken into the plan and the test or run that covers it. A run that is not
built yet is named as such, with the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - blocker
     - The first filter (15 kOhm, 10 pF, 0.4 pF) gave 8.2 MHz and 1.15 dB with C2 counted and met
       both rows over a loop-gain ratio of about 1.75 only. A pump table indexed by band was wrong
       at the capacitor corners, because Kvco follows the lock frequency rather than the band.
     - Filter 22 kOhm, 24 pF and 0.8 pF, sized again from the measured Kvco. The pump code comes
       from Kvco counted at 0.45 V and 0.75 V in the chosen band.
     - Not covered yet. The phase-domain model will carry a pytest on its loop function and the
       model bench will print bw_min_mhz, bw_max_mhz and peaking_db over every band.
   * - R2
     - blocker
     - A binary search at 0.6 V leaves the target up to a whole band step away, so with a varactor
       of 1.5 steps 37.5% of references settled outside the watch window and relocked forever.
     - A last count on the neighbouring band keeps the nearer one. The varactor spans at least
       2.5 band steps at every corner.
     - The row varactor_span holds the range bench's smallest span to 2.5 band steps at every
       corner (2.55 at slow). The logic bench sweep of the reference across two bands is not built
       yet.
   * - R3
     - major
     - Coverage of 11.9 to 13.8 GHz at typical left the fast corner short at the bottom of the
       range, because cap_cmim moves 10% and the HBT capacitances 11 to 17%.
     - 5-bit bank covering 11.55 to 14.05 GHz at typical.
     - The range bench prints fmin_ghz and fmax_ghz at every corner (12.09 GHz at fast and
       13.50 GHz at slow are the tightest ends), and the cap_cmim share of the tank in its log.
   * - R4
     - major
     - A watch window narrower than the control window tripped loss of lock for a correct lock near
       the range ends or after drift.
     - Window comparators at 0.3 V and 0.9 V.
     - The range bench logs the vctrl needed for 12.4992 GHz and 13.1008 GHz. The logic-bench drift
       case is not built yet.
   * - R5
     - major
     - cal_fail could not be decided from one count at 0.6 V.
     - At band 0 or 31 the logic forces 0.3 V or 0.9 V on the side of the error and counts again.
     - Not built yet: logic-bench cases on both sides of each range end, and the C bring-up code.
   * - R6
     - major
     - The lock row read a run that ended with a separate phase step, so a correct loop kept step
       residue, and the run passed 30 minutes a corner.
     - The start from at least 100 ps of phase error is the step, and the model starts from the
       same state.
     - The loop bench prints start_skew_ps and lock_skew_ps from one run (120.6 ps and 6.55 ps at
       typ, fb leading at the start, 170 ns after release) and logs the run and CPU time (about 26
       minutes). step_error_pct waits for the model.
   * - R7
     - major
     - duty_det on 1.2 V alone could not take the buffers' 2.2 V common mode, and a divider ahead
       of the chopper left about 2% duty of unchopped mismatch.
     - duty_det has vcc, with the chopper and averager in the 2.5 V domain.
     - The buffer bench prints the detector's decision on 49%, 50% and 51% duty and
       duty_error_pct over 10 samples at every corner (unmet at slow, 1.36%). The operating-point
       check of sg13_lv voltages is not built yet.
   * - R8
     - major
     - Unsplit HBTs give about 0.7 degrees of quadrature error at 1 sigma.
     - Every device of div2_iq and of the buffers' input pairs is split into at least four
       instances.
     - The iqdiv bench prints quad_error_deg over 10 samples at every corner (1.52 degrees worst,
       schematic). The extracted divider is not drawn yet.
   * - R9
     - major
     - The CPU budget summed to about 40 minutes on 8 cores.
     - Short sampled benches, a shorter loop run, faults aimed at short benches.
     - Not met yet. The benches log their CPU time. A whole sign-off run takes about 45 minutes
       on 8 cores, led by the buffer bench's trim search (about 4 minutes a sample) and the
       transistor lock run (about 26 minutes at typ).
   * - R10
     - minor
     - The lock-time stretch row cannot be met with counted search windows.
     - The row is expected to print unmet.
     - Not built yet: the model prints lock_time_us.
   * - R11
     - minor
     - The static phase error budget summed to exactly 15 ps.
     - Designed to 10 ps.
     - The pfdcp bench prints spe_ps over 10 samples at every corner (12.08 ps worst, at slow).

2 Cases from the second review
==============================

A second reading of the plan and the requirements gave the cases below. None was simulated when it
was raised. The table gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - C1
     - A short first window of the band search (64 reference cycles resolve 2.5 bands) can take
       the wrong half on the first decision, and later windows cannot undo it, so the loop needs
       about 1.08 V on vctrl while cal_fail stays clear.
     - Not built yet. The logic must give every trial a window that resolves half a band step
       (about 400 reference cycles), or keep stepping to neighbouring bands until the count error
       changes sign.
     - A logic-bench case with the target 1.5 band steps from a decision boundary, listed pending.
   * - C2
     - The PFD had no reset input and the oscillator no enable, so the pump fought vtune during
       every open-loop step of the start sequence.
     - Fixed. pfd has rst, which holds both samplers in reset, and vco has en.
     - The row vtune_force_error holds the vtune bench's forced voltages, with the pump fighting
       at 194 uA, to 20 mV (met at typ, listed pending at slow and fast because the ladder follows
       vdd). The loop bench holds rst high through its pre-run.
   * - C3
     - No configuration checked the drawn I/Q divider for DRC and LVS.
     - Not built yet. div2_iq gets a configuration of kind analog of its own when it is drawn,
       and the layout fault is planted there.
     - Listed pending with the layout.
   * - C4
     - The feedback counter was timed for 409.4 MHz, but open-loop band trials can run fb at about
       440 MHz or more.
     - Not built yet. The fb clock is constrained to the highest frequency that any band, control
       voltage and corner gives (fmax of the range bench at the fast corner, divided by 32, with
       margin), and the logic bench runs the counter at that rate.
     - Listed pending with the logic flow.
   * - C5
     - The senses of band, trim, chop and dout were not defined between the circuits and the logic.
     - Fixed. The block interface table defines every sense.
     - The range bench stops with an error where a band does not rise above the one below it, and
       the buffer bench's search assumes the trim and detector senses, so a reversed sense fails
       its row. The logic's models are not built yet.
