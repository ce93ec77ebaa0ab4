* dutydet_tb
* ----------------------------------------------------------------------------
* dutydet_tb.spice  duty_det decisions at 49, 50 and 51% duty
* ----------------------------------------------------------------------------

.param period = 156.25p
.param edge   = 25p
.param high   = {vcc - 0.01}
.param low    = {vcc - 0.25}

* ============================================================================
* Supplies, chop and clock
* ============================================================================
VCC    vcc    0  {vcc}
VDD    vdd    0  {vdd}
VSEL   select 0  dc 0
BCHOP  chopsrc 0 v = {vdd}*v(select)
RCHOP  chopsrc chop 1k

* Each case is one 21 ns run from the operating point, where the averager
* starts at full scale. dout is read after the clk edge at 19.95 ns.
* Settling is judged on the averager's mean over one input period, in 0.25 ns
* steps, because its 6.4 GHz ripple reaches 1.4 mVpp at fast.
VCLK   clksrc 0  pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
RCLK   clksrc clk 200

* ============================================================================
* Buffer output
* ============================================================================
* PW is the duty times the period less one edge, so the mid-level crossings
* give exactly 49, 50 and 51%. One of the three is passed on at a time, from
* buffer levels through the buffer's 120 ohm, into its 150 fF lane load.
VP49   sp49 0 pulse({low} {high} 0 {edge} {edge} {0.49*period - edge} {period})
VN49   sn49 0 pulse({high} {low} 0 {edge} {edge} {0.49*period - edge} {period})
VP50   sp50 0 pulse({low} {high} 0 {edge} {edge} {0.50*period - edge} {period})
VN50   sn50 0 pulse({high} {low} 0 {edge} {edge} {0.50*period - edge} {period})
VP51   sp51 0 pulse({low} {high} 0 {edge} {edge} {0.51*period - edge} {period})
VN51   sn51 0 pulse({high} {low} 0 {edge} {edge} {0.51*period - edge} {period})
VS49   s49  0  dc 0
VS50   s50  0  dc 1
VS51   s51  0  dc 0
BP     sp   0  v = v(sp49)*v(s49) + v(sp50)*v(s50) + v(sp51)*v(s51)
BN     sn   0  v = v(sn49)*v(s49) + v(sn50)*v(s50) + v(sn51)*v(s51)
RP     sp   inp 120
RN     sn   inn 120
CP     inp  0  150f
CN     inn  0  150f

XDET   inp inn chop clk dout vcc vdd 0 duty_det

.control
let dec49_chop0 = 0
let dec50_chop0 = 0
let dec51_chop0 = 0
let dec49_chop1 = 0
let dec50_chop1 = 0
let dec51_chop1 = 0
let avg49_chop0 = 0
let avg50_chop0 = 0
let avg51_chop0 = 0
let avg49_chop1 = 0
let avg50_chop1 = 0
let avg51_chop1 = 0
let settle_chop0_ns = 0
let settle_chop1_ns = 0

* chop low
alter vs49 dc = 1
alter vs50 dc = 0
alter vs51 dc = 0
tran 1p 21n 0 3p
let average = v(xdet.avp) - v(xdet.avn)
meas tran level find v(dout) at=20.5n
meas tran avg find average at=20.5n
let dec49_chop0 = level gt mean(v(vdd))/2
let avg49_chop0 = avg
alter vs49 dc = 0
alter vs50 dc = 1
alter vs51 dc = 0
tran 1p 21n 0 3p
let average = v(xdet.avp) - v(xdet.avn)
meas tran level find v(dout) at=20.5n
meas tran avg find average at=20.5n
let dec50_chop0 = level gt mean(v(vdd))/2
let avg50_chop0 = avg
meas tran final avg average from=20.34375n to=20.5n
let window_start = 5e-9
while window_start lt 20.3e-9
  let window_end = window_start + 156.25e-12
  meas tran window avg average from=$&window_start to=$&window_end
  if abs(window - final) gt 1e-3
    let settle_chop0_ns = 1e9*window_end
  end
  let window_start = window_start + 0.25e-9
end
let supply = 1e3*(-i(vcc)*{vcc} - i(vdd)*{vdd})
meas tran power_mw avg supply from=5n to=21n
alter vs49 dc = 0
alter vs50 dc = 0
alter vs51 dc = 1
tran 1p 21n 0 3p
let average = v(xdet.avp) - v(xdet.avn)
meas tran level find v(dout) at=20.5n
meas tran avg find average at=20.5n
let dec51_chop0 = level gt mean(v(vdd))/2
let avg51_chop0 = avg

* chop high
alter vsel dc = 1
alter vs49 dc = 1
alter vs50 dc = 0
alter vs51 dc = 0
tran 1p 21n 0 3p
let average = v(xdet.avp) - v(xdet.avn)
meas tran level find v(dout) at=20.5n
meas tran avg find average at=20.5n
let dec49_chop1 = level gt mean(v(vdd))/2
let avg49_chop1 = avg
alter vs49 dc = 0
alter vs50 dc = 1
alter vs51 dc = 0
tran 1p 21n 0 3p
let average = v(xdet.avp) - v(xdet.avn)
meas tran level find v(dout) at=20.5n
meas tran avg find average at=20.5n
let dec50_chop1 = level gt mean(v(vdd))/2
let avg50_chop1 = avg
meas tran final avg average from=20.34375n to=20.5n
let window_start = 5e-9
while window_start lt 20.3e-9
  let window_end = window_start + 156.25e-12
  meas tran window avg average from=$&window_start to=$&window_end
  if abs(window - final) gt 1e-3
    let settle_chop1_ns = 1e9*window_end
  end
  let window_start = window_start + 0.25e-9
end
let supply = 1e3*(-i(vcc)*{vcc} - i(vdd)*{vdd})
meas tran power_mw avg supply from=5n to=21n
alter vs49 dc = 0
alter vs50 dc = 0
alter vs51 dc = 1
tran 1p 21n 0 3p
let average = v(xdet.avp) - v(xdet.avn)
meas tran level find v(dout) at=20.5n
meas tran avg find average at=20.5n
let dec51_chop1 = level gt mean(v(vdd))/2
let avg51_chop1 = avg

* decision points from the averaged level, the comparator's own offset aside
let gain_mv_per_pct = 1e3*(avg51_chop0 - avg49_chop0)/2
let point_chop0_pct = 50 - 1e3*avg50_chop0/gain_mv_per_pct
let point_chop1_pct = 50 + 1e3*avg50_chop1/gain_mv_per_pct
let point_pct = (point_chop0_pct + point_chop1_pct)/2
let settle_ns = max(settle_chop0_ns, settle_chop1_ns)
print dec49_chop0 dec50_chop0 dec51_chop0 dec49_chop1 dec50_chop1 dec51_chop1
print gain_mv_per_pct point_chop0_pct point_chop1_pct point_pct settle_ns
.endc
.end
