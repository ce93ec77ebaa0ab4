* lockdet_tb  lock_det width and flag timing behind the detector and pump
* ----------------------------------------------------------------------------
* lockdet_tb.spice  lock_det width search and flag timing
* ----------------------------------------------------------------------------
* The detector and pump are placed as in the pfdcp bench, ref and fb fed
* through 50 Ohm with 40 ps edges and each through the divider's output
* driver, and lock_det watches up and dnb and takes ref at its pin as in the
* loop. Each run holds six reference cycles at the shortest period: cycles 0,
* 1, 3 and 4 at zero skew, cycle 2 at {skew} (fb late for a positive skew).
* lock_det samples cycle k on the falling ref edge after it, so the logic
* reads it at the rising edge k + 1 (crossing k + 2 of ref). Cycle 2 must
* read as its skew says, and cycles 1 and 3 must read 0. The fb edges
* around cycle 2 move by half its skew, so that fb is never high or low for
* less than a quarter period.

.param skew = 0
.param per  = 2.4426n
.param edge = 40p
.param t0   = 1n

* ---- supplies, reset, code 6 -----------------------------------------------
VDD    vdd    0      {vdd}
VCC    vcc    0      {vcc}
VRST   rst    0      pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
VI0    icp0   0      0
VI1    icp1   0      {vdd}
VI2    icp2   0      {vdd}
VI3    icp3   0      0

* ---- reference and feedback, 50 Ohm sources --------------------------------
VREF   refs   0      pulse(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})
RREF   refs   ref    50
VFB    fbs    0      pwl(0 0
+ {t0} 0 {t0+edge} {vdd} {t0+per/2} {vdd} {t0+per/2+edge} 0
+ {t0+per} 0 {t0+per+edge} {vdd} {t0+1.5*per+min(skew,0)/2} {vdd} {t0+1.5*per+min(skew,0)/2+edge} 0
+ {t0+2*per+skew} 0 {t0+2*per+skew+edge} {vdd} {t0+2.5*per+skew/2} {vdd} {t0+2.5*per+skew/2+edge} 0
+ {t0+3*per} 0 {t0+3*per+edge} {vdd} {t0+3.5*per} {vdd} {t0+3.5*per+edge} 0
+ {t0+4*per} 0 {t0+4*per+edge} {vdd} {t0+4.5*per} {vdd} {t0+4.5*per+edge} 0)
RFB    fbs    fbin   50

* ---- both inputs through the divider's output driver, as in the loop -------
XREFDRV ref  refd vdd 0 tspc_div4_driver
XFBDRV  fbin fb   vdd 0 tspc_div4_driver

* ---- the reference divider and route on the ref pin, as in the loop --------
XREFDIV ref  clkref4 refgray0 refgray1 vdd 0 tspc_div4
XWREF   ref  0 cparasitic c=5f

* ---- detector, pump, filter and lock_det -----------------------------------
XBIAS  vdd vdd vdd vdd vdd vdd vdd vdd vdd ibias vdd vcc vdd 0 bias
XPFD   refd fb rst up upb dn dnb vdd 0 pfd
XCP    up upb dn dnb vctrl icp0 icp1 icp2 icp3 0 ibias vcc vdd 0 cp
XLPF   vctrl 0 vdd 0 lpf
XLD    up dnb ref flag vdd 0 lock_det

.ic v(vctrl)=0.6 v(xlpf.nz)=0.6
.nodeset v(xpfd.refb)={vdd} v(xpfd.clkr)=0 v(xpfd.fbb)={vdd} v(xpfd.clkf)=0 v(xpfd.xu)=0
+ v(xpfd.ua)=0 v(xpfd.yu)={vdd} v(xpfd.ub)=0 v(xpfd.ui)=0 v(xpfd.xd)=0 v(xpfd.da)=0
+ v(xpfd.yd)={vdd} v(xpfd.db)=0 v(xpfd.di)=0 v(xpfd.u1)={vdd} v(xpfd.u2)=0 v(xpfd.un)={vdd}
+ v(xpfd.um)=0 v(xpfd.d1)={vdd} v(xpfd.dm)=0 v(xpfd.both)={vdd} v(xpfd.na)=0
+ v(xpfd.rstb)=0 v(xpfd.reset)={vdd} v(xpfd.nr)={0.6*vdd}
+ v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd} v(xld.caught)=0 v(xld.caughtb)={vdd}
.option chgtol=1e-16

.control
let span   = 160e-12
let steps  = 8
let misses = 0
let setup_min = 1
let hold_min  = 1

* ---- width search, fb late then fb early -----------------------------------
let sign = 1
let side = 0
let found = vector(2)
while side < 2
  let low  = 0
  let high = span
  let step = 0
  while step < steps
    let mid = (low + high) / 2
    let value = sign * mid
    alterparam skew = $&value
    reset
    tran 1p 11.5n 0 50p
    meas tran flag1 find v(flag) when v(ref)=0.6 rise=3
    meas tran flag2 find v(flag) when v(ref)=0.6 rise=4
    meas tran flag3 find v(flag) when v(ref)=0.6 rise=5
    if flag1 > 0.6
      let misses = misses + 1
    end
    if flag3 > 0.6
      let misses = misses + 1
    end
    if flag2 > 0.6
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let found[side] = high
  let sign = -1
  let side = side + 1
end
let width_fb_late_ps  = 1e12 * found[0]
let width_fb_early_ps = 1e12 * found[1]
let width_ps = vecmin(found) * 1e12
print width_fb_late_ps width_fb_early_ps width_ps

* ---- far skews must flag, once, and read 0 the cycle after -----------------
* flag rises after the falling edge inside cycle 2 and falls one period on
alterparam skew = 1n
reset
tran 1p 11.5n 0 50p
meas tran flag1 find v(flag) when v(ref)=0.6 rise=3
meas tran flag2 find v(flag) when v(ref)=0.6 rise=4
meas tran flag3 find v(flag) when v(ref)=0.6 rise=5
meas tran edge2 when v(ref)=0.6 rise=3
meas tran edge3 when v(ref)=0.6 rise=4
meas tran edge4 when v(ref)=0.6 rise=5
meas tran flag_up when v(flag)=0.6 rise=1 td=6n
meas tran flag_down when v(flag)=0.6 fall=1 td=6n
let misses = misses + (flag1 gt 0.6) + (flag2 lt 0.6) + (flag3 gt 0.6)
let setup = edge3 - flag_up
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let setup = edge4 - flag_down
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let hold = flag_up - edge2
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)
let hold = flag_down - edge3
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)

alterparam skew = -1n
reset
tran 1p 11.5n 0 50p
meas tran flag1 find v(flag) when v(ref)=0.6 rise=3
meas tran flag2 find v(flag) when v(ref)=0.6 rise=4
meas tran flag3 find v(flag) when v(ref)=0.6 rise=5
meas tran edge2 when v(ref)=0.6 rise=3
meas tran edge3 when v(ref)=0.6 rise=4
meas tran edge4 when v(ref)=0.6 rise=5
meas tran flag_up when v(flag)=0.6 rise=1 td=6n
meas tran flag_down when v(flag)=0.6 fall=1 td=6n
let misses = misses + (flag1 gt 0.6) + (flag2 lt 0.6) + (flag3 gt 0.6)
let setup = edge3 - flag_up
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let setup = edge4 - flag_down
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let hold = flag_up - edge2
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)
let hold = flag_down - edge3
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)

alterparam skew = 200p
reset
tran 1p 11.5n 0 50p
meas tran flag1 find v(flag) when v(ref)=0.6 rise=3
meas tran flag2 find v(flag) when v(ref)=0.6 rise=4
meas tran flag3 find v(flag) when v(ref)=0.6 rise=5
meas tran edge2 when v(ref)=0.6 rise=3
meas tran edge3 when v(ref)=0.6 rise=4
meas tran edge4 when v(ref)=0.6 rise=5
meas tran flag_up when v(flag)=0.6 rise=1 td=6n
meas tran flag_down when v(flag)=0.6 fall=1 td=6n
let misses = misses + (flag1 gt 0.6) + (flag2 lt 0.6) + (flag3 gt 0.6)
let setup = edge3 - flag_up
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let setup = edge4 - flag_down
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let hold = flag_up - edge2
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)
let hold = flag_down - edge3
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)

alterparam skew = -200p
reset
tran 1p 11.5n 0 50p
meas tran flag1 find v(flag) when v(ref)=0.6 rise=3
meas tran flag2 find v(flag) when v(ref)=0.6 rise=4
meas tran flag3 find v(flag) when v(ref)=0.6 rise=5
meas tran edge2 when v(ref)=0.6 rise=3
meas tran edge3 when v(ref)=0.6 rise=4
meas tran edge4 when v(ref)=0.6 rise=5
meas tran flag_up when v(flag)=0.6 rise=1 td=6n
meas tran flag_down when v(flag)=0.6 fall=1 td=6n
let misses = misses + (flag1 gt 0.6) + (flag2 lt 0.6) + (flag3 gt 0.6)
let setup = edge3 - flag_up
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let setup = edge4 - flag_down
let setup_min = setup_min + (setup - setup_min) * (setup lt setup_min)
let hold = flag_up - edge2
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)
let hold = flag_down - edge3
let hold_min = hold_min + (hold - hold_min) * (hold lt hold_min)

let flag_misses = misses
let flag_setup_ps = 1e12 * setup_min
let flag_hold_ps  = 1e12 * hold_min
print flag_misses flag_setup_ps flag_hold_ps
.endc
.end
