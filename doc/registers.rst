==========================================
Azote-Quad logic and register map
==========================================

1 Description
=============

The logic runs on clk_ref4, the reference divided by four, and starts, calibrates and watches the
loop. It switches the bias and the oscillator on, finds the band by counting fb against clk_ref4,
sets the pump code from the oscillator gain that it measures, closes the loop, declares lock,
trims the duty cycle of both output buffers and then watches for loss of lock. Its RTL is in
rtl/, with every constant in rtl/azote_pkg.sv, and azote_logic is the top level.

fb is counted in a domain of its own, timed for 500 MHz, and the count crosses into clk_ref4 in
Gray code. A counting window of L clk_ref4 cycles expects 4 L fb edges when the oscillator is on
target.

2 Ports
=======

The ports to the loop carry the names of the pll subcircuit, except vtune_force, because force is
a keyword of SystemVerilog. The table lists every port of azote_logic.

===============  =====  =========  ==================================================================
Port             Width  Direction  Function
===============  =====  =========  ==================================================================
clk_ref4         1      in         logic clock, reference / 4
rst_n            1      in         asynchronous reset, low active, released on the chip's power-on
fb               1      in         feedback clock from the divider chain, up to 500 MHz
reg_write        1      in         register write strobe, sampled on clk_ref4
reg_addr         3      in         register address
reg_wdata        16     in         write data
reg_rdata        16     out        read data of reg_addr, registered one cycle after the address
rst              1      out        PFD reset (pll port rst), high holds up and dn off
bias_en          1      out        bias block enable
vco_en           1      out        oscillator tail enable
band             5      out        capacitor bank code, band0 the least significant bit
icp              4      out        pump code, Icp = 6.25 uA x (16 + code)
vtune_force      1      out        pll port force, drives vctrl to the level that sel selects
sel              3      out        0, 1, 2, 3, 4 select 0.3, 0.45, 0.6, 0.75, 0.9 V
high, low        1      in         vtune window comparators, vctrl above 0.9 V or below 0.3 V
trimi, trimq     6      out        duty trim of the I and Q buffers, two's complement
chop             1      out        chopper of both duty detectors
duty_clk         1      out        decision clock of both duty detectors
duty_i, duty_q   1      in         duty detector decisions, 1 when the duty is above the threshold
===============  =====  =========  ==================================================================

3 Start sequence
================

Writing enable and start begins a calibration. The bias block is switched on first and given
BIAS_SETTLE cycles (64, against the 362 ns start-up that the bias bench measures at typ) before
the oscillator is enabled. The PFD stays in reset and vtune forces vctrl until the loop is closed,
so the pump never fights a forced level.

The band search forces 0.6 V and runs a binary search of band[4:0] with trials of SEARCH_WINDOW
cycles (128 cycles, or 512 counts, which resolve 0.2% against a band step of about 0.63%). The
result and then its neighbours are counted over FINE_WINDOW cycles (1024) until the count error
changes sign, and the nearer of the last two bands is kept. A count error of one in 4096 is 0.04
band step, so the choice is good to 0.1 band step. Stepping through neighbours also repairs a
binary search that took the wrong half on a marginal trial.

Only a search that ends at band 0 too fast, or at band 31 too slow, goes through the range check.
vtune then forces 0.3 V or 0.9 V on the side of the error and the count is repeated. If the
reference is still beyond reach, cal_fail is set, the loop stays open with vctrl forced to 0.6 V
and lock is never claimed.

The gain calibration counts fb over GAIN_WINDOW cycles (1024) at 0.45 V and at 0.75 V. With
delta the difference of the two counts, the pump code is round(GAIN_K / delta) - 16, clamped to 0
to 15. GAIN_K is 714, so that Icp x Kvco lands on 150 uA x 310 MHz/V at a 400 MHz reference. A
delta of 0 or less gives code 15. vctrl is then forced back to 0.6 V for FORCE_SETTLE cycles (32)
and cal_done is set.

The loop is closed by releasing the PFD and vtune. After ACQUIRE_SETTLE cycles (64) the logic
counts windows of LOCK_WINDOW cycles (256, or 1024 reference cycles). Four windows in a row within
one count of 1024 set locked. If no lock is found within LOCK_TIMEOUT windows (64), loss of lock
is signalled.

The duty trim searches both buffers at once, one bit a trial from the sign bit down. Each trial
waits DUTY_SETTLE cycles (4), pulses duty_clk for one cycle and reads the decision four cycles
later, through its synchronizer. A decision of 1 clears the trial bit. The search is run with
chop low and again with chop high, and the mean of the two codes, rounded up, is kept, which
cancels the detector's offset.

4 Watch and loss of lock
========================

While locked, every LOCK_WINDOW count is compared with 1024. A window that misses by
LOSS_TOLERANCE (3) or more, or a high or low decision of the vtune comparators, clears locked and
sets the loss-of-lock flag. With auto_relock set, the logic returns to the band search and runs
the whole calibration again. Without it, the loop stays closed and the logic counts lock windows
until lock returns, without a new trim.

A lost reference stops clk_ref4 with it. The fb domain then sees no clk_ref4 heartbeat for
WATCHDOG_LIMIT fb cycles (32) and holds the PFD in reset, so that the fb edges alone can't pump
vctrl to a rail. The flag holds until clk_ref4 has run again and acknowledged it. The logic then
sets the reference-lost flag and treats the event as a loss of lock, or restarts a calibration in
progress, because its counts straddled the stop. Every register keeps its value while clk_ref4
is stopped and can be read when it returns.

5 Register map
==============

All registers are 16 bits wide. Bits not listed read 0 and ignore writes. The table gives the map
with the reset value of each field.

=======  ========  ======  =====  ======  =====================================================
Address  Register  Bits    Reset  Access  Field
=======  ========  ======  =====  ======  =====================================================
0        CONTROL   0       0      rw      enable: low holds the logic in its reset state, with
                                          bias and oscillator off
0        CONTROL   1       0      w       start: writing 1 starts a calibration, reads 0
0        CONTROL   2       1      rw      auto_relock: band search again after a loss of lock
0        CONTROL   3       0      rw      band_override: skip the band search, use BAND
0        CONTROL   4       0      rw      pump_override: skip the gain calibration, use PUMP
0        CONTROL   5       0      rw      trim_override: skip the duty trim, use TRIM
1        STATUS    0       0      r       locked
1        STATUS    1       0      r       cal_done: band and pump code found
1        STATUS    2       0      r       cal_fail: reference beyond every band
1        STATUS    3       0      r, w1c  loss of lock, sticky
1        STATUS    4       0      r, w1c  reference lost, sticky
1        STATUS    11:8    0      r       state: 0 reset, 1 start, 2 band search, 3 range
                                          check, 4 gain calibration, 5 acquire, 6 lock, 7 duty
                                          trim, 8 watch, 9 fail
2        BAND      4:0     16     rw      reads the band in use, writes the override value
3        PUMP      3:0     8      rw      reads the pump code in use, writes the override value
4        TRIM      5:0     0      rw      trimi in use, writes the override value
4        TRIM      13:8    0      rw      trimq in use, writes the override value
5        COUNT     13:0    0      r       fb count of the last window
=======  ========  ======  =====  ======  =====================================================

Overrides must be written before start. A sticky flag is cleared by writing 1 to its bit, and an
event in the same cycle as the clear sets it again.

6 Clocks and constraints
========================

The logic has two clocks: clk_ref4 (97.65 to 102.35 MHz) and fb, which reaches 447.2 MHz in
band 31 at 0.9 V in the fast tables, so the fb domain is constrained to 500 MHz. Every crossing
goes through a two-flop synchronizer, and the following paths need constraints of their own:

* the Gray count bus (count_gray) into clk_ref4 must arrive with less skew between its bits than
  one fb period (2 ns), as a maximum delay rather than a false path,
* high, low, duty_i and duty_q are asynchronous to clk_ref4 and are false paths into their
  synchronizers,
* rst is the OR of a clk_ref4 register and the fb watchdog, and is asynchronous to both clocks at
  the PFD.

7 Verification
==============

The logic bench (`python3 bench/logic.py`, bench `logic` of signoff) runs the RTL in Icarus under
cocotb and closes its loops around the plant in azote/plant.py. The plant takes the oscillator
tables bench/tables/osc_<corner>.json (`make tables`) and the duty and detector tables
bench/tables/duty_<corner>.json (`make duty-tables`), both from schematic transistor runs, with
the pump and filter of the phase-domain model. A detector decision clocked less than 10 ns after
a change of trim or chop is returned inverted, so a trim search that reads too early fails. The
bench prints logic.failures, the number of failed checks, and logic.unknown_outputs from a reset
test in plain SystemVerilog. The table lists its cases.

=======================  ===================================================================
Case                     Checks
=======================  ===================================================================
start, 9 cases           references of 390.6, 400 and 409.4 MHz on the typ, slow and fast
                         tables: bias before oscillator, no forced level against the pump,
                         nearest band, counts within one of the plant, pump code from the
                         counts, loop gain within 0.70 to 1.48 of target, settled vctrl at
                         the lock point, trims within one code of the true trim, no loss of
                         lock
sweep, 65 cases          references across two bands in steps of 1/32 band step, without
                         trim: nearest band, lock point inside the window, no loss of lock.
                         The bench prints the settled vctrl range and the relock count
                         (sweep_vctrl_min_v, sweep_vctrl_max_v, sweep_relocks)
beyond_low, beyond_high  references 1% beyond band 0 at 0.3 V and band 31 at 0.9 V: cal_fail
                         set, lock never claimed, PFD held in reset
inside_low, inside_high  references in band 0 at 0.4 V and band 31 at 0.8 V: one range-check
                         count, lock in the end band, cal_fail clear, no loss of lock
drift                    varactor curves moved by +0.15 V and -0.15 V after lock: no loss of
                         lock, vctrl inside the window
relock                   curves moved by 0.45 V: loss of lock, new band, lock again, flag
                         cleared by writing 1
hold                     the same with auto_relock clear: loss of lock, the loop stays closed in
                         its band and no band search starts
lost_reference           clk_ref4 stopped for 2 us after lock: PFD held in reset from the fb
                         side, both flags set on return, lock again
duty_offset_plus, minus  detector offset of +1% and -1% duty: trims within one code
fb_highest               fb at 500 MHz with a 390.6 MHz reference: every window count within
                         one of exact, COUNT register, and no table of any corner reaching
                         500 MHz at fb (the highest is 447.2 MHz, band 31 at 0.9 V, fast)
overrides                reset values of CONTROL and STATUS, band, pump and trim overrides at
                         the outputs and in the registers, enable low
bringup                  the C bring-up driver at 400 MHz on the typ tables, called through
                         ctypes on the bench's register port: AZOTE_OK with band, pump code
                         and trims equal to the logic's outputs, and AZOTE_REF_LOST from a
                         later check after clk_ref4 stops for 2 us
=======================  ===================================================================

The figures below come from RTL simulation around the plant, with tables from schematic
transistor runs, in the run `signoff sim signoff/azote.toml logic --corner typ -j 1 --out
build/lead/logic`. The bench used 99 CPU seconds.

=====================  ======  ==============================================
Figure                 Value   Limit
=====================  ======  ==============================================
logic.failures         0       0, over 87 cases
logic.unknown_outputs  0       0
sweep_vctrl_min_v      0.518   inside the 0.3 V to 0.9 V window
sweep_vctrl_max_v      0.684   inside the 0.3 V to 0.9 V window
sweep_relocks          0       0
=====================  ======  ==============================================

The duty and detector tables that this run used are listed below, each from
`signoff sim signoff/azote.toml dutytable --corner typ,slow,fast -j 1 --out build/logic/duty-tables`
on the schematics of cml_buf, duty_det and bias.

======  ================  ===================  ====================  =====
Corner  Duty at -32, +31  Threshold, chop low  Threshold, chop high  CPU
======  ================  ===================  ====================  =====
typ     43.22%, 56.78%    49.99%               49.99%                276 s
slow    41.08%, 58.90%    49.73%               50.00%                349 s
fast    44.56%, 55.43%    50.02%               50.02%                314 s
======  ================  ===================  ====================  =====
