==========================================
Azote-Quad integer-N PLL datasheet
==========================================

1 Description
=============

Azote-Quad multiplies a 390.6 to 409.4 MHz reference by 32 in an npn13G2 LC oscillator and
delivers 6.4 GHz I and Q clocks to four half-rate receiver lanes. The loop is a charge-pump PLL
with a precharge-type phase-frequency detector, a current-steering pump whose up and down
currents are balanced by a unity-gain replica amplifier, and a second-order passive filter. A
5-bit capacitor bank places the oscillator in one of 32 bands, and the control voltage tunes it
within the band. The logic in rtl/ starts the loop, finds the band, sets the pump code from the
oscillator gain that it measures, trims the duty cycle of both output buffers and watches for
loss of lock.

Every figure below comes from an ngspice simulation, or from the phase-domain model fed by such
simulations, and names the bench that made it. In every bench the I/Q divider is its extracted
layout and every other block its schematic. The corners are the kit's typical
(tt, 1.2 V and 2.5 V, 27 C), slow (ss, 5% low supplies, 125 C) and fast (ff, 5% high supplies,
-40 C) corners. The I/Q divider is the only block drawn (section 5.1).

2 Operating conditions
======================

The table gives the conditions that the design targets.

==================  ===================  ==========================================
Parameter           Value                Note
==================  ===================  ==========================================
vdd                 1.2 V +- 5%          sg13_lv CMOS blocks
vcc                 2.5 V +- 5%          npn13G2 and sg13_hv blocks
Temperature         -40 to 125 C
Reference           390.6 to 409.4 MHz   1.2 V CMOS, a 40 ps ramp (0 to 100%)
                                         through 50 ohm
Oscillator          12.4992 to 13.1008   32 times the reference
                    GHz
Lane load           150 fF a phase
==================  ===================  ==========================================

Every detector and loop figure below is shown with that reference edge, which gives 24 ps from 20
to 80% at the pin. ref reaches the detector through a copy of the feedback divider's output
driver, so the pin's own edge matters little: a 200 ps ramp (120 ps from 20 to 80% at the pin)
moved the static phase error at slow from 2.74 ps to 2.81 ps (pfdcp, nominal, schematic, runs
outside CI).

3 Loop parameters
=================

The loop is sized from the oscillator gain measured on the transistor oscillator. The filter is R1
of 22 kOhm of rppd, C1 of 24 pF of cap_cmim and C2 of 0.17 pF drawn, to which the pump (0.24 pF),
the released vtune and the varactors add about 0.6 pF (.ac runs of each block at typ, schematic). The
pump current is 6.25 uA x (16 + code), and the logic's gain calibration picks the code from the fb
counts at 0.45 V and 0.75 V. The pump's source is an sg13_hv_pmos on vcc with a cascode, which
stays saturated up to 1.1 V on vctrl, and its replica runs at four times the output's scale, so
that the replica amplifier copies little of the replica's own noise. For the first 0.3 us after
the loop is released the logic raises fast. A second source and sink at three times the scale of
the first, each with its own steering pair, then raise the pump current to four times its value
at every code, and a switch across half of R1 halves it, which holds the damping and halves the
loop's time constants. The varactor has six sections on gate taps 0.2 V apart above a
threshold replica, which hold Kvco within 12% of its lowest value across the 0.3 V to 0.9 V window
at every corner. The table gives the operating point that the loop bench found at each corner in
the runs named in section 4. The band comes from the presets of `make tables`, and the lock point
and Kvco from the bench's own transistor oscillator runs.

======  =========  =========  ==========  ===============  =======================
Corner  Reference  Band       Lock point  Kvco there       Pump code (Icp)
======  =========  =========  ==========  ===============  =======================
typ     400.0 MHz  18         0.6217 V    392.5 MHz/V      3 (118.75 uA)
slow    390.6 MHz  21         0.6623 V    389.8 MHz/V      3 (118.75 uA)
fast    409.4 MHz  14         0.5786 V    390.5 MHz/V      3 (118.75 uA)
======  =========  =========  ==========  ===============  =======================

4 Loop performance
==================

The table gives the loop's figures at each corner. Bandwidth, peaking, jitter, spur and lock
time come from the phase-domain model of the model bench, which measures every block it uses at
that corner. Jitter is taken at the lane clocks, the worse of the two buffer outputs with 150 fF
a phase, integrated from 10 kHz to 100 MHz with the reference noise left out, and is an
estimate. The lock figures and power come from the loop bench, one run of the whole transistor
loop at each corner (every block in transistors, div2_iq extracted, both buffers loaded with
150 fF a phase) from its start state to 200 ns past the first reference edge. Its skews are
timed at the detector's pins, after ref's driver. The model's cycle run is compared with the same
run from the same start state.

The figures below come from the model and loop benches at each corner in the whole CI run on
2ddc7e3 named in README (schematic, div2_iq extracted).

=================================  ==========  ==========  ==========  ===============
Figure                             typ         slow        fast        Limit
=================================  ==========  ==========  ==========  ===============
Bandwidth, lowest over the bands   6.48 MHz    6.18 MHz    6.53 MHz    at least 5 MHz
Bandwidth, highest over the bands  7.75 MHz    7.61 MHz    7.84 MHz    at most 10 MHz
Peaking                            0.80 dB     1.08 dB     0.78 dB     at most 1.5 dB
Jitter at the lanes, an estimate   0.32 ps     0.46 ps     0.40 ps     at most 1.5 ps
Reference spur                     -88.9 dBc   -81.6 dBc   -85.1 dBc   at most -45 dBc
Lock time from reset               2.40 us     2.40 us     2.40 us     at most 1.5 us
Start skew                         +109.1 ps   -110.9 ps   +109.1 ps   at least 100 ps
Lock skew, last 16 cycles          4.18 ps     3.05 ps     3.24 ps     at most 25 ps
C1 change, last 16 cycles          0.32 mV     0.36 mV     0.60 mV     at most 1 mV
Model against transistors          2.7%        6.4%        4.4%        at most 20%
Power, buffers included            48.1 mW     42.1 mW     54.9 mW     60 mW at typ
=================================  ==========  ==========  ==========  ===============

A positive start skew means that fb lags the reference. The lock run starts with C1 at the lock
point that the bench finds from its own held oscillator runs, vctrl 100 mV from it (at least
50 mV at release) and 110 ps of skew, positive at typ and fast and negative at slow. The jitter
counts the oscillator, divided by two, through the loop's high-pass, the pump and filter
resistor from .noise runs, the feedback dividers and the detector from .noise runs of each
block held at its switching edge through the low-pass, and the held-edge noise of div2_iq and
cml_buf at each lane with no loop filtering. The held-edge method counts each edge's noise over
a whole swing over its slew and holds every stage of the converter at its trip point at once,
so the divider figures are likely pessimistic. The lock time is the RTL's start under the plant
on each corner's tank-run table. It meets the design's own 2.5 us and misses the stretch target,
because the walk windows that resolve 0.3 band step take 0.85 us of it and the bias 0.41 us.

The table gives each source's share of the jitter at the worst lock point of each corner, from
the same model bench runs. The detector's share includes ref's driver.

==============================  ==========  ==========  ==========
Source (ps rms)                 typ         slow        fast
==============================  ==========  ==========  ==========
Oscillator                      0.107       0.123       0.105
Pump                            0.066       0.086       0.047
Filter resistor                 0.051       0.063       0.038
vtune, varactors, idle pump     0.012       0.017       0.010
Feedback dividers               0.271       0.410       0.374
Detector                        0.073       0.120       0.047
div2_iq at the lane             0.076       0.063       0.075
cml_buf at the lane             0.027       0.054       0.018
Total, worse lane               0.323       0.465       0.404
==============================  ==========  ==========  ==========

doc/phase_noise.png gives the lane clock's phase noise by source at the typical corner (model
bench of the CI run on c36b017, folder named in its footer; not redrawn for the Gray-coded
divider). doc/tuning_curves.png gives the 32 bands at the typical corner
from the tables of `make tables`. doc/lock_transient.png, lock_transient_slow.png and
lock_transient_fast.png show the lock runs of the loop bench at commit 6dca29d outside CI (runs
build/loopdev, the same bench and revision as the CI run).

5 Blocks
========

The table lists every block with its figures. Where three values are given they are at typ,
slow and fast.

===========  ===============================================================  ==============
Block        Figures                                                          Bench
===========  ===============================================================  ==============
vco, bank    11.62 to 13.94, 11.10 to 13.42 and 12.20 to 14.51 GHz over       range
             32 bands, 2.41% below 12.4992 GHz at fast and 2.40% above
             13.1008 GHz at slow at least, adjacent bands overlap by 181.5%
             of a step at least, smallest span in the control window 2.79
             band steps
div2_iq      largest forward Vbc 0.231, 0.232 and 0.269 V, smallest Vce       divchain,
             0.526, 0.463 and 0.570 V, smallest tail voltage 0.772, 0.825     iqdiv
             and 0.769 V, quadrature error 0.79, 1.86 and 0.76 degrees
             worst of 10 samples and 0.03, 0.09 and 0.07 degrees without
             mismatch, extracted (section 5.1)
div2         largest forward Vbc 0.260, 0.237 and 0.261 V, smallest Vce       divchain
             0.456, 0.422 and 0.509 V, smallest tail voltage 0.747 V at
             least
cml2cmos     divides the chain by exactly 32 at both tank swings, 0.314 mW    divchain
             at typ
tspc_div4    divides by 4 at 1.8 GHz and at 409.4 MHz at every corner,        tspc
             Gray count with no wrong step after two edges from any start,
             in to fb rising 206.8, 292.3 and 151.8 ps, schematic (design
             note on the Gray-coded state)
pfd, cp      static phase error 4.04, 3.53 and 7.53 ps nominal, 10.52,        pfdcp,
             11.54 and 14.46 ps worst of 10 samples (sample 6 at each         pfddraws,
             corner; mean 5.35, 5.86 and 7.82 ps and sigma 2.71, 2.66 and     model
             3.77 ps of the ten samples' largest magnitudes), each point
             the skew of zero net charge between skews held at -20 and
             +20 ps; at code 0 and 0.3 V over 30 draws 13.51 ps at slow
             (draw 25, mean 2.22 ps, sigma 5.64 ps) and 8.39 ps at ff,
             1.26 V, 125 C (draw 30, mean -0.31 ps, sigma 5.05 ps); least
             charge step 0.66 fC, slope ratio 125% at least, charge change
             under slew 0.57 fC at most with vctrl slewing at 9 to 11
             mV/ns, lock_det's load included, fb from tspc_div4 and ref
             through its driver, pump and filter resistor -114.4, -111.6
             and -116.7 dBc/Hz at 1 MHz from the oscillator (model, not
             met at slow)
lock_det     width 68.1, 100.6 and 45.6 ps, no miss, flag setup at least      lockdet
             854 ps and hold at least 1373 ps at the ref pin
ref driver   tspc_div4_driver on ref, 80, 112 and 61 ps from the ref pin to   loop,
             the detector, edges at the detector 37.3 and 39.0 ps (ref,       pfdcp
             fb), 52.3 and 54.7 ps, 27.4 and 28.5 ps from 20 to 80%
cp, lpf      with fast high, pump current up 4.00 times its value with        fastcp
             fast low at every corner, down 3.83 to 3.94, 3.66 to 3.86 and
             3.99 to 4.05 times over codes 0, 6, 15 and 0.3 to 0.9 V, up
             and down within 4.3%, 8.2% and 1.1%, R1 0.502 to 0.507, 0.503
             to 0.512 and 0.501 to 0.506 of its value with fast low, and
             with fast low the R1 switch leaks 0.02, 2.90 and 0.04 nA into
             C1 at most
vtune        forced levels within 8.0, 15.7 and 17.4 mV with the pump         vtune_tb
             fighting at 194 uA, thresholds within 3.9, 10.1 and 14.5 mV
             of 0.3 V and 0.9 V, released leakage 0.9, 5.6 and 0.12 nA at
             0.6 V
bias         99.5 uA CML outputs at typ (89.7 to 110.7 uA over the            bias
             corners), 25.1 uA ladder current, 2.54 mW at typ
cml_buf      trimmed duty error 0.68%, 0.71% and 0.44% worst of 10            buffer
             samples, trim step at least 0.20%, 0.26% and 0.16%, largest
             forward Vbc 0.262, 0.237 and 0.283 V, 13.7 mW for both
             buffers at typ
duty_det     decides 0, 0, 1 on 49%, 50% and 51% duty in both chopper         dutydet
             states, decision point 50.01%, 50.04% and 49.98%, settles to
             1 mV in 10.9, 12.7 and 9.7 ns
===========  ===============================================================  ==============

The range, divchain, iqdiv, buffer, pfdcp, pfddraws, lockdet, fastcp, vtune_tb and model
figures and the driver's come from the CI run named in README, except the converter's power,
which is from a divchain run at typ on the same schematic (run build/cmos/divchain_typ of the note
on the converter's edge jitter). The tspc, bias and dutydet figures come from runs of each bench
at the three corners (`signoff sim signoff/azote.toml BENCH --corner typ,slow,fast`) on the same
schematics of those blocks, outside CI, since no CI row reads them. The driver's delay is the
loop bench's, and its edges are pfdcp's.

The detector was also run once at two crossings of the specification's ranges (pfdcp, nominal,
schematic, outside CI, before C2 was redrawn 0.14 pF smaller). At ss and -40 C with 1.14 V and
2.375 V the static phase error reads 3.37 ps, the least charge step 0.49 fC, the slope ratio 121%
and the charge change under slew 0.18 fC. At ff and -40 C with the same low supplies no start
reaches the bench's operating point: every start ends in a NaN of the bias block's bipolar, and
the transient's own operating point leaves vctrl at 0.35 V, so that crossing is not judged
(signoff/pending, corners-crossings).

5.1 Drawn I/Q divider
---------------------

div2_iq is drawn in Magic (doc/div2_iq_layout.png, floorplan in doc/layout.rst) and signed off on
its extracted netlist by `signoff run signoff/div2_iq.toml`, and every bench of signoff/azote.toml
simulates the same extracted netlist. The table gives its figures from the extracted layout, from
the CI run named in README, beside those of the schematic from the earlier CI run on commit
f918f90, whose tank drives (1.611 and 2.244 mA) gave 0.775 and 1.077 Vpp against 0.756 and
1.032 Vpp now. The quadrature is the worst of 10 mismatch samples at each corner and at the
smallest and largest tank swing. The extracted netlist has its MOS fingers merged into one
instance for each tail and mirror, and the kit draws one length spread for each instance, so the
extracted divider's tails get one length draw where the schematic's four instances get four. That
part of the tail mismatch is about twice the schematic's.

==========================  ======================  ======================
Figure                      Extracted layout        Schematic
==========================  ======================  ======================
Quadrature error, worst     0.79, 1.86, 0.76 deg    0.69, 0.90, 0.48 deg
DRC (kit KLayout deck)      no violation            not applicable
LVS                         116 devices, 9 ports    not applicable
Area                        18,406 um2              not applicable
Wiring capacitance          561.7 fF in all         38 fF estimated
Clock nets ckp, ckn         15.4 fF each            3 fF each
Outputs ip, in, qp, qn      21.4 to 21.6 fF         5 fF each
==========================  ======================  ======================


5.2 Untrimmed quadrature and duty
---------------------------------

doc/histograms.png gives the quadrature error of the extracted I/Q divider and the duty cycle of
both output buffers before trim, over the 10 mismatch samples at each corner of the CI run named
in README (iqdiv and buffer benches). The quadrature error is the worse of the smallest and
largest tank swing. The duty cycle before trim gathers near 46% and 54%, and the trim takes every
sample within 0.71% of 50%. `make histograms RUN=...` draws it from a whole signoff run with
bench/plot_histograms.py.

6 Bring-up sequence
===================

The bring-up driver is C99 in bringup/azote_bringup.c and bringup/azote_bringup.h, built by gcc
with `make bringup` into build/bringup/libazote_bringup.so. It reaches the registers only through
a read and a write function that the caller supplies with a context pointer, so it runs over any
host bus. azote/bringup.py loads it through ctypes.

The host fills the settings with azote_defaults(), changes what it needs and calls
azote_bringup(). The table lists the settings.

=============  ===============  =========  =================================================
Field          Range            Default    Use
=============  ===============  =========  =================================================
band           -1, 0 to 31      -1         band override, -1 lets the band search choose
pump           -1, 0 to 15      -1         pump override, -1 lets the gain calibration choose
trim_override  0, 1             0          use trimi and trimq instead of the duty trim
trimi, trimq   -32 to 31        0          trim overrides, two's complement
auto_relock    0, 1             1          CONTROL auto_relock
calibrate      0, 1             0          CONTROL calibrate, a full calibration of both tables
polls          1 to 1000000     100000     STATUS reads before the driver gives up
=============  ===============  =========  =================================================

azote_bringup() runs the following steps:

1. STATUS is read until reference absent is clear, at most 64 times. A reference that never
   came ends the call here with AZOTE_REF_LOST, before any write.
2. CONTROL is written 0, which holds the logic in reset, and the three sticky flags are cleared.
3. The overrides that are set are written to BAND, PUMP and TRIM, before the start.
4. CONTROL is written with enable and then with enable and start.
5. STATUS is read until locked is set in state watch (8), until cal_fail, reference absent or
   reference lost is set, or until polls reads have been made in all, those of step 1 included.
   A loss-of-lock flag that is seen before the first lock comes from a lock timeout, after which
   the logic starts again by itself, so it is cleared and polling goes on. One seen after locked
   ends the poll.
6. BAND, PUMP, TRIM and COUNT are read into the result, and STATUS is read once more to confirm
   the lock.

azote_check() later reads STATUS and the same registers and returns the same codes. It clears no
flag. azote_calibrate() is azote_bringup() with calibrate set, followed by azote_read_tables(),
which reads both tables into the caller's buffer. azote_restore_tables() writes a buffer back
while enable is low and compares what it reads back. The register map gives the table calls in
full. The table gives the return codes, and azote_message() gives each as text.

====  ====================  ==================================================================
Code  Name                  Meaning
====  ====================  ==================================================================
0     AZOTE_OK              locked in watch, band, pump code and trims read back
1     AZOTE_CAL_FAIL        cal_fail, the reference lies beyond every band
2     AZOTE_NO_LOCK         no lock within the poll count, or not locked yet at a check
3     AZOTE_LOCK_LOST       loss of lock after lock (sticky loss-of-lock flag, or locked
                            clear in watch)
4     AZOTE_REF_LOST        reference absent (live) or lost (sticky), before or after lock
5     AZOTE_TABLE_REFUSED   a table write of a restore was refused
6     AZOTE_TABLE_MISMATCH  tables read back differ from those written
-1    AZOTE_BAD_BUS         null bus, read or write function
-2    AZOTE_BAD_SETTINGS    null settings
-3    AZOTE_BAD_CODE        band, pump or trim, or a table entry, outside its range
-4    AZOTE_BAD_COUNT       polls outside 1 to 1000000
-5    AZOTE_BAD_RESULT      null result
-6    AZOTE_BAD_TABLE       null table buffer
====  ====================  ==================================================================

A bad argument is reported before the first register access.

6.1 Verification
----------------

tests/test_bringup.py runs the driver against a register model of the logic, in `make test`. The
model advances 3 clk_ref4 cycles with each access. It answers as the register block on bus_clk
does: reference absent and locked clear while clk_ref4 is stopped, table writes refused while
enabled, and TABLE_INDEX stepping as the register map describes. Its
timeline takes the sequencer's step lengths in clk_ref4 cycles from the logic bench's runs of
the RTL: 120 cycles of band search after the bias, 6 for the pump code and preset, and 49 from
release to locked (the fast setting and 64 quiet reference cycles), 12 trim trials of 10 cycles
each, and 96 counts of 264 cycles for a full calibration. The band is the one nearest 32 times
the reference at 0.6 V in the corner's oscillator table, the pump code comes from
calibrated_code, and the trims from a successive approximation on the corner's duty table. A reference below band 0 at 0.3 V or above
band 31 at 0.9 V gives cal_fail after a range-check count. The bringup case of the logic bench
drives the RTL itself from the C driver under cocotb, with the plant of azote/plant.py. The table
lists the cases.

==========================  =======  ===============================================================
Case                        Against  Checks
==========================  =======  ===============================================================
test_locks, 9 cases         model    390.6, 400 and 409.4 MHz on the typ, slow and fast tables:
                                     AZOTE_OK, band, pump code and trims equal to the model's,
                                     trims within one code of the true trim, COUNT 1024, polling
                                     ended at the first read in watch
test_range_check_passes     model    409.4 MHz at slow, in band 31 above 0.6 V: lock after a
                                     range check
test_overrides              model    band, pump and trim overrides written before the start and
                                     read back
test_beyond_range, 6 cases  model    1% beyond band 0 at 0.3 V and band 31 at 0.9 V at every
                                     corner: AZOTE_CAL_FAIL, end band, range count, no lock
test_reference_lost,        model    reference stopped 1 and 6 cycles after watch: AZOTE_REF_LOST
2 cases                              during the stop, reference absent and lost, not locked
test_check_lost_reference   model    azote_check during a stop and after it: AZOTE_REF_LOST, then
                                     a new bring-up locks
test_no_reference,          model    no reference from reset, 5 and 20000 polls: AZOTE_REF_LOST
2 cases                              after 5 and 64 reads, no register written
test_restore_tables,        model    restore while locked (loop disabled first), refused, read
test_restore_refused,                back wrong: AZOTE_OK with the tables read back,
test_restore_mismatch                AZOTE_TABLE_REFUSED, AZOTE_TABLE_MISMATCH
test_table_index_steps      model    the model's index steps on a held and a left address
test_calibrate              model    AZOTE_OK, calibrate in the start, tables equal to the
                                     model's band entries and pump codes
test_check_loss_of_lock,    model    azote_check after a loss of lock, with and without
2 cases                              auto_relock: AZOTE_LOCK_LOST
test_no_lock, 2 cases       model    1 and 10 polls: AZOTE_NO_LOCK
test_lock_timeouts          model    a loop that never locks: AZOTE_NO_LOCK, the loss flags of its
                                     lock timeouts cleared and not reported as a loss of lock
test_largest_count          model    1000000 polls accepted
test_bad_code,              none     every bad argument: its code, no register access
test_bad_count,
test_bad_pointers,
test_bad_tables,
12 cases
test_messages,              none     a distinct message for every code, an exception in a
test_callback_errors,                callback raised again after the C call, a missing library
test_missing_library                 refused
bringup, logic bench        RTL      typ, 400 MHz: AZOTE_OK, read-back equal to the logic's
                                     outputs, the start checks of the logic bench, then a 2 us
                                     reference stop after which azote_check gives AZOTE_REF_LOST
reg_driver, logic bench     RTL      register block alone, 200 MHz bus_clk: restore and read of
                                     the tables, AZOTE_REF_LOST during a stop and with no
                                     reference from reset
==========================  =======  ===============================================================

The model cases were run with `python3 -m pytest -q tests/test_bringup.py`, and all 48 passed.
The bringup and reg_driver cases were run within the whole logic bench, `signoff sim
signoff/azote.toml logic --corner typ -j 1 --out build/int/logic`, RTL under Icarus around the
plant with tables from schematic transistor runs. It gave logic.failures 0 over 245 cases and
logic.unknown_outputs 0, in 82 CPU seconds. The driver has not been run on silicon or against
the transistor loop.


7 Logic implementation
======================

azote_logic is placed and routed with the ihp-sg13g2 standard cells by the kit's stock
OpenROAD flow (`make flow`). The flow repairs and times the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners together with a 5% derate, clk_ref4 at 9.770 ns and fb at
500 MHz. The table gives the figures of the routed layout, with the flow's own extraction, from
the flow bench of the CI run named in README (408 s of CPU and 256 s of wall time on 2 cores).
The die area comes from that run's final report (6_report.json), every other figure from the
bench's printout. One run of the flow bench outside CI on commit ecb4eb8, with NUM_CORES=1
(run build/docs/flow, 420 s of CPU), gave the same figures.

=====================================  ===========
Figure                                 Value
=====================================  ===========
Worst setup slack, slow corner         0.074 ns
Worst setup slack, fast corner         1.224 ns
Worst hold slack, slow corner          0.177 ns
Worst hold slack, fast corner          0.072 ns
Violations after detailed routing      0
Cells, fill excluded                   2,858
Cell area                              46,278 um2
Core area                              103,484 um2
Die area                               128,010 um2
=====================================  ===========

The worst setup path is the fb counter's carry chain at 500 MHz. The Gray-coded count and the
single-bit crossings between fb and clk_ref4 end on two-flop synchronizers and are bounded to one
fb period (2 ns) with no hold check.

The table above predates the register block on bus_clk and the start in microseconds. With
them (the 32-entry tables, bus_clk timed at 200 MHz, the reference domain of the lock monitor and
the table search's multiplier), the run `signoff sim signoff/azote.toml flow --corner typ -j 1
--out build/int/flow` (3585 s of CPU and 2190 s of wall time on 2 cores, beside a CI run) gave the
figures below, the die area from its 6_report.json and the rest from the bench's printout.

=====================================  ===========
Figure                                 Value
=====================================  ===========
Worst setup slack, slow corner         0.050 ns
Worst setup slack, fast corner         0.733 ns
Worst hold slack, slow corner          0.227 ns
Worst hold slack, fast corner          0.094 ns
Violations after detailed routing      0
Cells, fill excluded                   12,822
Cell area                              198,690 um2
Core area                              459,885 um2
Die area                               511,397 um2
=====================================  ===========

The table search multiplies a 12-bit table entry by a unit held to 10 bits within one clk_ref4
cycle; with the unit at 14 bits that path missed setup by 0.78 ns at slow after global routing.
The paths from the bus-domain tables into the sequencer are bounded by one clk_ref4 period,
since the tables are written only while the loop is disabled.

8 Planted faults
================

Each planted fault is a patch in tests/faults/ that the fault check of signoff applies to a copy
of the project, and each must turn a passing row into a failing one. The table lists them.

==================================  ====================================  ==================
Patch                               Slip                                  Row that fails
==================================  ====================================  ==================
div2_iq_hold_bases_swapped          hold pair's base tracks swapped in    lvs of div2_iq.toml
                                    the divider's layout script
cp_reference_half_width             pump reference diode drawn at half    bandwidth_high
                                    the width, every leg mirrors twice
vtune_low_tap_one_up                low window comparator on the ladder   vtune_threshold
                                    tap one unit above 0.3 V
sequencer_search_sign               band search's walk turned round, a    logic_bench
                                    band that counts slow followed by
                                    the band below
==================================  ====================================  ==================

pfd_reset_delay_bypassed, a detector reset taken ahead of its delay pair, is kept in tests/faults/
as a listed miss with no [[fault]] entry, because the dead-zone rows still pass with it at every
corner (pfdcp nominal on a patched copy of this revision, least charge step 0.67, 0.62 and
0.73 fC, slope ratio 122%, 120% and 126%, schematic, run outside CI).

9 Not yet covered
=================

The runs at the crossings of the operating ranges (slow transistors cold, fast transistors hot
at low supply, and the passives against the transistors) are not made yet. signoff/pending lists
each item that is not met or not built, with its reason.
