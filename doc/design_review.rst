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
     - The model bench prints bw_min_mhz, bw_max_mhz and peaking_db over every band at every
       corner, with each band's pump code from the logic's gain calibration on the measured
       curves (rows bandwidth_low, bandwidth_high and peaking). A pytest case holds the model's
       loop function to a known filter and loop.
   * - R2
     - blocker
     - A binary search at 0.6 V leaves the target up to a whole band step away, so with a varactor
       of 1.5 steps 37.5% of references settled outside the watch window and relocked forever.
     - A last count on the neighbouring band keeps the nearer one. The varactor spans at least
       2.5 band steps at every corner.
     - The row varactor_span holds the range bench's smallest span to 2.5 band steps at every
       corner. The logic bench sweeps the reference across two bands in steps of 1/32 band step
       and checks that every case locks inside the window.
   * - R3
     - major
     - Coverage of 11.9 to 13.8 GHz at typical left the fast corner short at the bottom of the
       range, because cap_cmim moves 10% and the HBT capacitances 11 to 17%.
     - 5-bit bank covering 11.55 to 14.05 GHz at typical.
     - Rows range_low and range_high (range, every corner). The range bench logs the cap_cmim
       share of the tank.
   * - R4
     - major
     - A watch window narrower than the control window tripped loss of lock for a correct lock near
       the range ends or after drift.
     - Window comparators at 0.3 V and 0.9 V.
     - The range bench logs the vctrl needed for 12.4992 GHz and 13.1008 GHz, the row
       vtune_threshold holds the comparators to 0.3 V and 0.9 V, and the logic bench's drift
       case moves the curves by 0.15 V either way after lock without a loss of lock.
   * - R5
     - major
     - cal_fail could not be decided from one count at 0.6 V.
     - At band 0 or 31 the logic forces 0.3 V or 0.9 V on the side of the error and counts again.
     - The logic bench's beyond_low and beyond_high cases set cal_fail, and inside_low and
       inside_high lock in the end bands. tests/test_bringup.py gives AZOTE_CAL_FAIL from the C
       bring-up code for references beyond each end at every corner's tables.
   * - R6
     - major
     - The lock row read a run that ended with a separate phase step, so a correct loop kept step
       residue, and the run passed 30 minutes a corner.
     - The start from at least 100 ps of phase error is the step, and the model starts from the
       same state.
     - The loop bench prints start_skew_ps and lock_skew_ps from one run, and step_error_pct
       from the model started in the run's own state (row model_agreement). Its log names the
       run that made each figure and its CPU time.
   * - R7
     - major
     - duty_det on 1.2 V alone could not take the buffers' 2.2 V common mode, and a divider ahead
       of the chopper left about 2% duty of unchopped mismatch.
     - duty_det has vcc, with the chopper and averager in the 2.5 V domain.
     - The dutydet bench prints the detector's decision on 49%, 50% and 51% duty in both chopper
       states, and the buffer bench prints duty_error_pct over 10 samples at every corner (row
       duty_trimmed).
   * - R8
     - major
     - Unsplit HBTs give about 0.7 degrees of quadrature error at 1 sigma.
     - Every device of div2_iq and of the buffers' input pairs is split into at least four
       instances.
     - The iqdiv bench prints quad_error_deg over 10 samples at every corner (row quadrature),
       on the extracted divider in both configurations, and doc/histograms.png gives the
       samples.
   * - R9
     - major
     - The CPU budget summed to about 40 minutes on 8 cores.
     - Short sampled benches, a shorter loop run, faults aimed at short benches.
     - Every bench logs its CPU time, and the CI run prints its own time (see L12).
   * - R10
     - minor
     - The lock-time stretch row cannot be met with counted search windows.
     - The row is expected to print unmet.
     - The model prints lock_time_us, a stretch row that is printed unmet.
   * - R11
     - minor
     - The static phase error budget summed to exactly 15 ps.
     - Designed to 10 ps.
     - The pfdcp bench prints spe_ps over 10 samples at every corner (row static_phase_error).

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
     - Fixed. Every trial of the band search resolves half a band step, and the search keeps
       stepping to neighbouring bands until the count error changes sign.
     - The logic bench's sweep across two bands and its start cases at both range ends.
   * - C2
     - The PFD had no reset input and the oscillator no enable, so the pump fought vtune during
       every open-loop step of the start sequence.
     - Fixed. pfd has rst, which holds both samplers in reset, and vco has en.
     - The row vtune_force_error holds the vtune bench's forced voltages, with the pump fighting
       at 194 uA, to 20 mV at every corner, since the ladder runs from the bias block (L5). The
       loop bench holds rst high through its pre-run.
   * - C3
     - No configuration checked the drawn I/Q divider for DRC and LVS.
     - Fixed. div2_iq is drawn in Magic (layout/div2_iq.tcl) and signoff/div2_iq.toml, of kind
       analog, runs the kit's DRC, LVS, Magic's extraction and the quadrature row on the
       extracted divider. Every bench of signoff/azote.toml, the lock runs included, simulates
       the extracted divider too, and the tables and presets were made with it.
     - drc, lvs and pex of signoff/div2_iq.toml, its iqdiv bench at every corner over 10
       samples, and the fault tests/faults/div2_iq_hold_bases_swapped.patch, which lvs catches.
       In signoff/azote.toml the range, model, loop, iqdiv and divchain runs at every corner
       (CI run named in README).
   * - C4
     - The feedback counter was timed for 409.4 MHz, but open-loop band trials can run fb at about
       440 MHz or more.
     - The fb counter is timed for 500 MHz, and the flow's SDC (flow/azote_logic.sdc) constrains
       its clock at 500 MHz with a 5% derate.
     - The logic bench's fb_highest case counts fb at 500 MHz and checks that no corner's table
       reaches it. The flow bench holds setup and hold slack at the slow and fast corners
       (rows logic_setup_slack and logic_hold_slack).
   * - C5
     - The senses of band, trim, chop and dout were not defined between the circuits and the logic.
     - Fixed. The block interface table defines every sense.
     - The range bench stops with an error where a band does not rise above the one below it,
       the buffer bench's search assumes the trim and detector senses, and the logic bench's
       plant takes the same senses, with duty-trim cases at a detector offset of each sign.

3 Review of the first loop
==========================

The first loop, with every block in transistors and locking at the typical corner, was read as a
designer reads netlists and benches, with short runs where a finding needed one. The table gives
each finding, its severity, the fix and the test or run that now covers it. README gives the
figures of each row, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - blocker
     - The CML dividers saturated at slow (Vbc of div2's data and hold pairs 0.68 to 0.75 V,
       div2_iq's Vce 0.10 to 0.21 V), because PTAT tails into wcs rppd loads grew the swing 1.4
       times over the corners.
     - Tails of PTAT plus Vbe over rppd into rppd loads, so I x R holds at every corner, and a
       clock common mode that keeps every npn13G2 out of saturation.
     - Rows div2_iq_vbc, div2_iq_vce_max, div2_iq_vce_min, div2_vbc, div2_vce_max and
       div2_vce_min (divchain, every corner, smallest and largest tank swing). The buffers'
       rows buffer_forward_vbc and buffer_vce hold cml_buf likewise.
   * - L2
     - major
     - The lock run took its reference from the free-running fb of its own pre-run, so it showed
       phase settling only.
     - Fixed reference for each corner (400, 390.6 and 409.4 MHz), band from the presets, lock
       point from the bench's own oscillator runs, C1 within 5 mV of it and vctrl 65 mV away.
     - lock_start, lock_every_corner, lock_typical and the row lock_c1_settled (loop, every
       corner). The start skew is positive at slow and negative at typ and fast, so fb lags
       at one corner and leads at the others.
   * - L3
     - major
     - The idle switches steered into the replica node, which carried 3 pF, so a slewing vctrl
       unbalanced the pump by about 20 uA (+7.7 and -9.5 fC a cycle).
     - The idle node has its own two-stage buffer of vctrl, and the replica's hold capacitor
       returns to it.
     - Row pump_slew_charge (pfdcp, every corner, vctrl ramped at +-10 mV/ns through the real
       filter).
   * - L4
     - major
     - vtune's Miller capacitor stayed on vctrl when released, and the vctrl capacitance that the
       loop design counted was estimated.
     - A transmission gate frees the Miller capacitor when vtune is released. The model takes the
       vctrl node from an .ac run at 0.3 V and 0.9 V at each corner. C2 is drawn so that vctrl
       carries about 0.8 pF with its own load.
     - bandwidth_low, bandwidth_high and peaking over every band at every corner (model).
   * - L5
     - major
     - vtune's levels and thresholds were taps of a ladder across vdd, so they moved with the
       supply (comparators at 0.285 and 0.855 V at 1.14 V).
     - The ladder runs from the bias block's ivtune output.
     - vtune_force_error and the row vtune_threshold (vtune_tb, every corner).
   * - L6
     - major
     - The divider benches biased from ideal PTAT sources and drove a fixed 0.9 Vpp sine, while
       the tank gives 0.77 to 1.06 Vpp.
     - Bias from the bias block, tank drive at the smallest and largest amplitude.
     - divchain drives 0.756 and 1.032 Vpp, the range bench's swings at band 0 and band 31, and
       holds L1's rows at both. The iqdiv bench drives the divider at the same two swings and
       keeps the worse quadrature.
   * - L7
     - major
     - The static phase error was measured at pump code 8 only.
     - Lowest, loop and highest code, worst kept.
     - static_phase_error (pfdcp, every corner, 10 samples). It is not met yet, see signoff/pending.
   * - L8
     - medium
     - The dead-zone slope ratio divided by the mean of the two far slopes, so unequal sides
       passed.
     - Ratio against each far side, smaller kept.
     - deadzone_slope (pfdcp, every corner). A pytest case holds unequal sides in both
       orders.
   * - L9
     - medium
     - The pump-current decks placed other instances than the sweep, so the kit's per-instance
       mismatch draws differed.
     - Every deck of a sample keeps the sweep's instance order.
     - A pytest case compares the instance order of every deck of the pfdcp bench, and the
       model's pump mismatch draws come from decks of the same order.
   * - L10
     - medium
     - The duty row trimmed and measured one buffer a sample.
     - Both buffers, each with its own detector and search, worse kept.
     - duty_trimmed (buffer, every corner, 10 samples).
   * - L11
     - major
     - No bench measurement was tested, so a dropped abs() or a log with 'no such command' or a
       NaN passed.
     - Tests of every measurement.
     - pytest cases for pfdcp, buffer, range, loop and the ngspice runner: unequal values in both
       orders wherever a worst is picked, and a garbled log, 'no such command', a NaN and a
       missing figure, each of which must fail.
   * - L12
     - major
     - A whole CI run took about 87 minutes on 8 cores.
     - CPU budget for each bench, measured in a whole CI run.
     - The CI run prints its time, and README states it with each bench's CPU time.
   * - L13
     - major
     - The range bench ran two ngspice processes at once and ran out of its 10 minutes at every
       corner in CI.
     - One ngspice process at a time in every bench, and every time-out at least twice the CPU
       time.
     - range runs its decks one after another, with a 16-minute time-out against about 3
       minutes of CPU a corner. The whole CI run records each bench's CPU time.

4 Review of the amended plan
============================

The amended plan for the lock runs, the model and the logic was read against the specification,
the findings above and the sign-off rules, with a linear model of the filter. The table gives the
outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - blocker
     - With C1 preset to vctrl, a 50 mV offset left a skew tail of about 41 ps decaying with
       R1 C1 = 528 ns, about 60 CPU minutes to settle.
     - C1 within 5 mV of the lock point, the offset on vctrl alone, settling judged on C1.
     - The loop bench raises an error when its start state breaks either bound, and prints
       c1_change_mv for the row lock_c1_settled.
   * - P2
     - major
     - Nothing judged the ten transistor cycles of the two-run substitute.
     - Their count error and correction sign are rows at each corner.
     - None now. The two-run substitute and its rows lock_count_error and lock_correction_sign
       were withdrawn when the whole transistor loop came to every corner (see D2).
   * - P3
     - major
     - Committed presets and tables go stale when a repair moves the tank by a few fF.
     - The loop bench finds its own lock point and fails outside 0.3 to 0.9 V, and the model
       bench prints the gap of the committed table.
     - Row oscillator_table_gap (model, every corner). It caught tables that carried 10 fF on
       each tank net that the loop does not have, and so lay about one band step low.
   * - P4
     - medium
     - Two logic benches could not both print the locked figures, cocotb built in the project,
       and Icarus's ERROR lines void a bench.
     - One bench, logic, with no_corners, built in its run folder, simulator output in a log.
     - logic_bench and logic_reset (logic).
   * - P5
     - major
     - The plan still named longer windows at finer steps and a 409.4 MHz fb domain.
     - The plan was amended.
     - The logic bench's sweep and fb_highest cases (see C1 and C4).

5 Review of the loop at every corner
====================================

The design with every block at three corners, the logic, the model, the drawn divider, the flow,
the bring-up code and three planted faults was read against the specification and the plan, with
three short runs and a whole CI run on a clean clone. The short runs were a pfdcp point deck at
typ with one device offset by its 1 sigma at a time, a DC sweep of the divider tails at slow and
-40 C, and one logic-bench case with the reference stopped after lock. The table gives each
finding, its severity, the fix and the test or run that covers it. A run that is not built yet is
named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - blocker
     - static_phase_error gave 21.5, 28.4 and 17.0 ps at typ, slow and fast against 15 ps. With
       each device alone at its 1 sigma (typ, code 6, 0.6 V, length spread included) the dn
       output switch gave 3.3 ps, the ref input inverter's NMOS 2.8 ps, the up output switch
       2.5 ps and the idle buffer 0.24 ps per mV, about 1 ps. The design notes had blamed the
       idle buffer.
     - The pump was reworked: its source moved to vcc with a cascode, so it stays saturated up
       to 1.1 V and sp carries little charge, the dn switches went to 0.26 um and the idle
       buffer's loads to four times their area. The detector's timed edges were then sized for
       matching (input NMOS at six times the area), and the idle buffer's input pair went to
       0.75 um, since its offset set the error at 0.3 V (row F2 for what followed). The
       pfddevices bench gives each device's error at its 1 sigma, and pfddeviceslow the pump's
       at code 0 and 0.3 V.
     - static_phase_error (pfdcp, every corner, 10 samples) gives 12.27, 12.69 and 9.11 ps in
       the CI run on c36b017, met at every corner; the 5 ps aimed at is not reached. The
       dead-zone and slew rows of pfdcp and the vtune rows stay met in the same run. The
       pfddevices bench (make pfd-devices, typ, schematic) gave 6.2 ps at 1 sigma before the
       pump rework; its run on the final design gives 10.6 ps but carries about 1 ps of
       numerical error a deck, so the samples are the measure (note on static phase error over
       mismatch samples). pump_noise (model) reads -113.0, -110.3 and -115.4 dBc/Hz in the same
       run and stays in signoff/pending at slow.
   * - D2
     - major
     - No lock row, and not the model's agreement, was judged on the transistor oscillator or
       dividers. The loop bench ran the two-run substitute at every corner, and its settling
       run's oscillator was the Kvco fit that the model uses. Over the last 16 cycles the
       substitute gave 17.9, 7.5 and 18.3 ps of skew at typ, slow and fast, and the whole
       transistor loop 1.72, 13.7 and 6.92 ps.
     - The whole transistor loop at every corner in CI, every lock row and the agreement judged
       on it, and the lock rows first in the locked limits, so those runs start first.
     - The loop bench (loop) runs the whole transistor loop at every corner from the plan's
       start: at least 100 ps of skew, its sign alternating from corner to corner, and C1
       within 5 mV of the lock point. lock_start, lock_typical, lock_every_corner,
       lock_c1_settled, power and model_agreement all read that one run. The two-run substitute
       and its rows lock_count_error and lock_correction_sign are withdrawn. In the CI run on
       6dca29d the lock skew read 6.08, 8.43 and 7.45 ps and the model gap 2.3, 11.2 and 3.4%
       at typ, slow and fast.
   * - D3
     - major
     - Jitter was taken at the oscillator. div2_iq was counted as a feedback divider through the
       loop's low-pass, although its noise reaches the lanes unfiltered (a white jitter power
       ratio of 9 to 17 for a 5 to 10 MHz bandwidth), and cml_buf noise was not counted.
     - Jitter at the lane clocks, the worse buffer output.
     - model.jitter_ps (row jitter, model, every corner) is the worse of the two lane clocks at
       the buffer outputs, with the held-edge noise of div2_iq and cml_buf unfiltered. It read
       0.444, 0.614 and 0.461 ps at typ, slow and fast in the CI run on 6dca29d.
   * - D4
     - major
     - With the reference stopped for 2 us after lock, locked stayed 1, the register block on
       clk_ref4 kept returning its last word (the status word read as BAND), and the driver
       returned OK with band 3, pump 3 and count 2051. The tests read only after the reference
       restarted, and the driver's test model made the lost flag readable at once.
     - Register block on its own bus clock, reference lost and a qualified locked through
       synchronisers, a time bound and a reference-lost code in the driver, and a bench case
       that reads during the stop.
     - The register block runs on bus_clk and proves clk_ref4 alive by a snapshot request and
       its echo. After 32 bus_clk cycles without an echo, reference absent is set, locked reads
       0 at once and the reference-lost flag is set; absent is also set from reset until the
       first echo. The driver returns AZOTE_REF_LOST before and after lock. The logic bench's
       register cases reg_lost_locked, reg_lost_search and reg_never read STATUS during the stop
       at 10 MHz and 200 MHz bus clocks, and tests/test_bringup.py runs the driver against a
       register model that answers as the RTL does. The logic bench run
       build/int/logic (RTL) passed all 245 cases, 25 of them the register cases.
   * - D5
     - major, stretch row
     - lock_time gave 73.0 us at every corner, all of it the logic's own windows (bias 0.67 us,
       search 7.4 us, fine counts 21 to 32 us, gain 22 us, four lock windows 10.6 us). The
       figure was a formula, and the RTL takes 62.7 us.
     - Counts at 1.6 GHz resolution, the band from the frequency error, the pump code from a
       table, lock from lock_det, and the figure from the RTL under the plant.
     - The model bench runs the RTL's start cases under the plant on the oscillator table of its
       own tank runs at each corner and prints model.lock_time_us, the worst of 390.6, 400 and
       409.4 MHz. Row lock_time_design of the design's own holds it at 2.5 us at every corner
       (2.399 us at typ, slow and fast in the CI run on 0c51083, model and RTL). The stretch row lock_time (1.5 us) is printed unmet and stays in
       signoff/pending.
   * - D6
     - major risk
     - The range top at slow was 13.225 GHz against 13.1008 GHz, a margin of 0.95% or about
       18 fF a side of tank capacitance, against an estimated 20 fF of tank wiring. The one
       drawn block extracted 4 to 5 times its estimated wire loads.
     - The bank re-centred, with at least 2% of frequency margin at each end at every corner and
       crossing.
     - Rows range_margin_low and range_margin_high of the design's own (range, every corner),
       each at least 2%. The bank unit went from 18.4 to 19.4 fF and the fixed capacitor from
       215 to 199 fF, and the CI run on 6dca29d gave 2.41% at the bottom (fast) and 2.40% at the
       top (slow). The margin at the crossings waits for the crossings runs (see D7).
   * - D7
     - minor
     - At slow, -40 C and 2.375 V the div2_iq tail node sat at 0.385 V and its current was 4%
       below that at 2.625 V, near the knee. No crossing had been run.
     - A tail-voltage row in divchain, and the crossings runs.
     - Rows div2_iq_tail, div2_tail and cml_buf_tail of the design's own in divchain (every
       corner): the smallest voltage across each CML tail device, at least its 1% knee at slow
       plus 0.1 V (0.715 V for the NMOS tails, 0.22 V for the buffers). Both dividers' clock
       replica drops were cut to clear it, and the CI run on 6dca29d gave 0.769 V at least for
       div2_iq. The crossings runs are not built yet, and signoff/pending lists them.
   * - D8
     - minor
     - Merging the extracted divider's fingers draws one length spread for each merged tail
       instead of four, so that part of the tail mismatch is twice the schematic's. The
       extracted divider's quadrature without mismatch at slow had never been printed, with
       0.13 degrees of margin in the row.
     - Say so where the extraction is described, and print the nominal too.
     - Row quadrature_nominal (iqdiv, every corner, in both configurations) reads the
       extracted divider's quadrature without mismatch: 0.03, 0.09 and 0.07 degrees at typ,
       slow and fast in the CI run on 6dca29d. The extraction's description in the I/Q divider layout document says that
       merging fingers draws one length spread for each merged device.
   * - D9
     - minor
     - The datasheet gave the same flow slack (0.074 and 0.072 ns) for the CI run as for a
       development run synthesised with another ABC delay target.
     - Every flow figure taken from its run's report and naming that run.
     - README and the logic implementation section of the datasheet name the run of every
       flow figure. The CI's flow figures come from the flow bench's report in that run.

6 Review of the amendment for a start in microseconds
=====================================================

The plan's amendment for counts at 1.6 GHz resolution, a band taken from the frequency error, a
preset and fast acquisition, lock from lock_det and status without the reference was read
against the committed oscillator tables, the RTL and the detector. The table gives each finding,
its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - blocker
     - The count's low bits taken from tspc_div4's two ripple stages change a ripple delay apart,
       and fb's Gray count moves only after fb's clock insertion, so a sample in either gap reads
       4 counts short. In lock every sample falls at a fixed offset from an fb edge, so the
       3-count loss rule could drop lock again and again.
     - tspc_div4 is a twisted ring of two TSPC flops clocked by the same input edge, so its
       Gray pair changes one bit an edge with no ripple. A toggle bit on fb's falling edge tells
       whether the count has taken the fb edge that wrapped the pair, and 4 is added where it
       disagrees. The SDC bounds both fb paths to 1 ns.
     - Row tspc_gray_errors (tspc, every corner) counts wrong Gray steps from every start
       state. The logic bench's cases sample_search and sample_watch sweep the sampling instant
       across the fb edge in 10 ps steps with the divider's delays from the tspc bench, and no
       window reads more than 1 count off: 1265 search windows and 5 watch windows with no failure
       in the logic bench run build/int/logic (RTL).
   * - E2
     - blocker
     - lock_det on the width of up or dn flagged every cycle, because both outputs of the
       precharge detector are high for the whole reset pulse; a held flag read on clk_ref4 could
       not count 4 of 16 reference cycles.
     - lock_det times the difference between up and dnb, the two idle-switch drives, with equal
       loads, and the logic counts its flags on ref_clk.
     - Rows lock_det_width (40 to 150 ps), lock_det_misses, lock_det_setup and lock_det_hold
       (lockdet, every corner): widths 78.8, 116.3 and 57.5 ps at typ, slow and fast, no miss,
       setup at least 854 ps and hold at least 1373 ps at the ref pin, in the CI run on
       0c51083 (schematic). pfdcp judges static_phase_error and the dead zone with lock_det's
       load: 11.57 ps worst (slow, sample 3), least charge step 0.56 fC and slope ratio 110%
       in the same run.
   * - E3
     - major
     - The coarse count resolves 0.4%, and the corners' band step differs from the typical
       table's by about 5%, so after one verify and one step 15 to 19% of references ended on a
       band that was not the nearest.
     - A second reading scales the band table to the corner, and back-to-back walk windows of 40
       cycles step through neighbours until the error changes sign, the nearer band kept.
     - Row band_landing of the design's own (logic): the worst landing beyond the nearest band
       over a two-band sweep of 65 references on each corner's table, at most 0.3 band step
       0.224 step worst (slow table) in the logic bench run build/int/logic (RTL).
   * - E4
     - major, stretch row
     - The 1.46 us budget missed at slow: bias settling 362 ns, C1 closing a 0.3 V gap with
       R1 C1 = 528 ns, and the range-check count left out.
     - vtune presets the level nearest the predicted lock point, and the fast setting (pump at
       four times its current, R1 halved) runs for the first 0.3 us after release.
     - Rows fast_current_low, fast_current_high, fast_r1_low and fast_r1_high (fastcp, every
       corner); fast_current_mismatch is missed at typ and slow and stays in signoff/pending.
       lock_time_design and the stretch row as in D5.
   * - E5
     - major
     - A register block with per-bit synchronisers missed a one-cycle loss event at a 25 MHz
       bus clock, missed a start pulse from a 200 MHz bus, and let COUNT and the pump code tear.
     - Events and commands cross by toggle-and-acknowledge handshakes, the control word and a
       status snapshot cross as one word each, and the tables are written only while the loop is
       disabled.
     - The logic bench's register cases at 10 MHz and 200 MHz bus clocks (start, events,
       tearing across 4095 to 4096, tables, calibration, reset in flight) and the flow's
       bus_clk constraints: 0 violations, 0.050 ns setup (slow) and 0.094 ns hold (fast) in
       the flow run build/int/flow.
   * - F7
     - serious
     - fb from tspc_div4 (54 ps edge) against ref's 24 ps: 18.0 ps static error at slow.
     - ref reaches the detector through a copy of tspc_div4's output driver.
     - pfdcp, fb from tspc_div4, skews at the detector's pins (static_phase_error).
   * - F2
     - serious
     - Split groups averaged length spreads that extraction keeps; fresh draws read 21.2 ps
       at slow.
     - One ng=4 instance a group, idle buffer's first stage at four times, no reset delay.
     - static_phase_error_draws (30 draws, slow, ff 125 C).
