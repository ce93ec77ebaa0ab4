iqdiv: div2_iq quadrature, levels and HBT stress from the tank
* ----------------------------------------------------------------------------
* iqdiv.spice  I/Q divider quadrature and stress testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* The divider has its own vcc source so that its current is read alone.
VCC    vcc   0     {vcc}
VCCIQ  vcciq 0     {vcc}
VCT    vct   0     {vcc}
VDD    vdd   0     {vdd}
REN    vdd   en    1k

* Outputs that no block here takes sink into a 1 V rail.
XBIAS  en spare ibiq ibi spare ibq spare ibbi ibbq spare spare vcc vdd 0 bias
VSPARE spare 0     1.0

* ----------------------------------------------------------------------------
* tank
* ----------------------------------------------------------------------------
* The oscillator is replaced by its tank driven with a sine current, which is
* how a current-limited pair drives it. The divider then sees the tank's own
* source impedance, which is the coil's loss at the fundamental and the tank
* capacitance at the harmonics. The capacitors stand for the bank, varactors
* and pair, and with the divider's 46 fF they tune the coil to 12.8 GHz.
XCOIL  tankp tankn vct coil
CTP    tankp 0     955f
CTN    tankn 0     955f
ITANK  tankp tankn sin(0 1.573m 12.8e9 0 0 0)

* Tank wiring. The loop's top level has no such load, but it is kept here
* because it brings the tank nearer resonance at 12.8 GHz and the drive
* currents were fitted with it in place.
XWTP   tankp 0     cparasitic c=10f
XWTN   tankn 0     cparasitic c=10f
VMP    tankp clkp  0
VMN    tankn clkn  0

* ----------------------------------------------------------------------------
* divider and its loads
* ----------------------------------------------------------------------------
XDUT   clkp  clkn  ip    in    qp    qn    ibiq  vcciq 0 div2_iq

* output routes of the drawn divider, as in the loop
XWRIP  ip    0     cparasitic c=3f
XWRIN  in    0     cparasitic c=3f
XWRQP  qp    0     cparasitic c=3f
XWRQN  qn    0     cparasitic c=3f

* output buffers at trim code 0, each phase into 150 fF, and the I and Q routes
XBUFI  ip    in    boip  boin  0 0 0 0 0 0 ibbi  vcc   vdd   0 cml_buf
XBUFQ  qp    qn    boqp  boqn  0 0 0 0 0 0 ibbq  vcc   vdd   0 cml_buf
CLIP   boip  0     150f
CLIN   boin  0     150f
CLQP   boqp  0     150f
CLQN   boqn  0     150f
XWIP   ip    0     cparasitic c=10f
XWIN   in    0     cparasitic c=10f
XWQP   qp    0     cparasitic c=10f
XWQN   qn    0     cparasitic c=10f

* second divider on I, its dummy on Q
XDIVI  ip    in    dip   din   ibi   vcc   0 div2
XDIVQ  qp    qn    dqp   dqn   ibq   vcc   0 div2
XWDIP  dip   0     cparasitic c=15f
XWDIN  din   0     cparasitic c=15f
XWDQP  dqp   0     cparasitic c=5f
XWDQN  dqn   0     cparasitic c=5f

.option klu

.control
option method=trap
define hi(x, y) (x gt y)*x + (x le y)*y
define lo(x, y) (x lt y)*x + (x ge y)*y

* ============================================================================
* HBTs of each CML block
* ============================================================================
* Collector, base and emitter of every distinct npn13G2 connection. The
* cml_buf bias diode is left out.
set iq_c = ( in ip in ip xdut.xmaster.sense xdut.xmaster.hold qn qp qn qp xdut.xslave.sense
+ xdut.xslave.hold vcciq )
set iq_b = ( qn qp ip in xdut.ckp xdut.ckn ip in qp qn xdut.ckn xdut.ckp xdut.vrep )
set iq_e = ( xdut.xmaster.sense xdut.xmaster.sense xdut.xmaster.hold xdut.xmaster.hold
+ xdut.xmaster.tail xdut.xmaster.tail xdut.xslave.sense xdut.xslave.sense xdut.xslave.hold
+ xdut.xslave.hold xdut.xslave.tail xdut.xslave.tail xdut.vclk )

set d2_c = ( din dip din dip xdivi.xmaster.sense xdivi.xmaster.hold xdivi.sn xdivi.sp
+ xdivi.sn xdivi.sp xdivi.xslave.sense xdivi.xslave.hold vcc dqn dqp dqn dqp
+ xdivq.xmaster.sense xdivq.xmaster.hold xdivq.sn xdivq.sp xdivq.sn xdivq.sp
+ xdivq.xslave.sense xdivq.xslave.hold vcc )
set d2_b = ( xdivi.sn xdivi.sp dip din xdivi.ckp xdivi.ckn dip din xdivi.sp xdivi.sn
+ xdivi.ckn xdivi.ckp xdivi.vrep xdivq.sn xdivq.sp dqp dqn xdivq.ckp xdivq.ckn dqp dqn
+ xdivq.sp xdivq.sn xdivq.ckn xdivq.ckp xdivq.vrep )
set d2_e = ( xdivi.xmaster.sense xdivi.xmaster.sense xdivi.xmaster.hold xdivi.xmaster.hold
+ xdivi.xmaster.tail xdivi.xmaster.tail xdivi.xslave.sense xdivi.xslave.sense
+ xdivi.xslave.hold xdivi.xslave.hold xdivi.xslave.tail xdivi.xslave.tail xdivi.vclk
+ xdivq.xmaster.sense xdivq.xmaster.sense xdivq.xmaster.hold xdivq.xmaster.hold
+ xdivq.xmaster.tail xdivq.xmaster.tail xdivq.xslave.sense xdivq.xslave.sense
+ xdivq.xslave.hold xdivq.xslave.hold xdivq.xslave.tail xdivq.xslave.tail xdivq.vclk )

set buf_c = ( xbufi.midn xbufi.midp boin boip xbufi.mtail xbufi.emit xbufi.emit xbufi.emit
+ xbufi.emit xbufi.dref xbufq.midn xbufq.midp boqn boqp xbufq.mtail xbufq.emit xbufq.emit
+ xbufq.emit xbufq.emit xbufq.dref )
set buf_b = ( ip in xbufi.midp xbufi.midn ibbi ibbi ibbi ibbi ibbi ibbi qp qn xbufq.midp
+ xbufq.midn ibbq ibbq ibbq ibbq ibbq ibbq )
set buf_e = ( xbufi.mide xbufi.mide xbufi.emit xbufi.emit xbufi.em xbufi.et1 xbufi.et2
+ xbufi.et3 xbufi.et4 xbufi.ed xbufq.mide xbufq.mide xbufq.emit xbufq.emit xbufq.em
+ xbufq.et1 xbufq.et2 xbufq.et3 xbufq.et4 xbufq.ed )

* ============================================================================
* 12.8 GHz at the smallest and largest tank swing, 1.875 ns each
* ============================================================================
* The drive currents give the smallest and largest differential swing that
* the range bench reads over every band and corner (0.756 Vpp at band 0 and
* 1.032 Vpp at band 31, both at slow), with the coil's 239 ohm of differential
* loss at 12.8 GHz. They are the divchain bench's own.
set quad = ( )
set phase = ( )
set tank = ( )
set iq_stress = ( )
set d2_stress = ( )
set buf_stress = ( )
foreach drive 1.573e-3 2.150e-3
  alter @itank[sin] = [ 0 $drive 12.8e9 0 0 0 ]
  tran 0.5p 1.875n 0 0.5p

  * Quadrature and duty over output cycles 5 to 9, from 0.6 ns. Read from
  * 6.2 ns instead, the phase of the worst typical sample moved by less than
  * 0.02 deg.
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  meas tran ti0 when di=0 rise=5
  meas tran ti1 when di=0 rise=6
  meas tran ti2 when di=0 rise=7
  meas tran ti3 when di=0 rise=8
  meas tran ti4 when di=0 rise=9
  meas tran tq0 when dq=0 rise=5
  meas tran tq1 when dq=0 rise=6
  meas tran tq2 when dq=0 rise=7
  meas tran tq3 when dq=0 rise=8
  meas tran fi0 when di=0 fall=6
  meas tran fq0 when dq=0 fall=6
  let period = (ti4 - ti0)/4
  let lag0 = (tq0 - ti0)/period
  let lag1 = (tq1 - ti1)/period
  let lag2 = (tq2 - ti2)/period
  let lag3 = (tq3 - ti3)/period
  let lag = (lag0 - floor(lag0) + lag1 - floor(lag1) + lag2 - floor(lag2) + lag3 - floor(lag3))/4
  let iq_phase_deg = 360*lag
  let quad_error = abs(iq_phase_deg - 90)
  let high_i = (fi0 - ti0)/period
  let high_q = (fq0 - tq0)/period
  let duty_i_pct = 100*(high_i - floor(high_i))
  let duty_q_pct = 100*(high_q - floor(high_q))
  let fout_ghz = 1e-9/period
  print duty_i_pct duty_q_pct fout_ghz
  set quad = ( $quad $&quad_error )
  set phase = ( $phase $&iq_phase_deg )

  * levels over the last four output cycles
  let vtank = v(tankp) - v(tankn)
  meas tran tank_vpp pp vtank from=1.25n to=1.875n
  meas tran ip_max max v(ip) from=1.25n to=1.875n
  meas tran ip_min min v(ip) from=1.25n to=1.875n
  meas tran qp_max max v(qp) from=1.25n to=1.875n
  meas tran qp_min min v(qp) from=1.25n to=1.875n
  let i_peak_v = (ip_max - ip_min)/2
  let q_peak_v = (qp_max - qp_min)/2
  let i_cm_drop_v = v(vcc)[0] - (ip_max + ip_min)/2
  let q_cm_drop_v = v(vcc)[0] - (qp_max + qp_min)/2
  print i_peak_v q_peak_v i_cm_drop_v q_cm_drop_v
  set tank = ( $tank $&tank_vpp )

  * supply power, ibias excluded
  meas tran icc_iq avg i(vcciq) from=1.25n to=1.875n
  let power_mw = -1e3*icc_iq*v(vcc)[0]
  print power_mw

  * largest Vbc, smallest and largest Vce over the same cycles
  let late = time ge 1.25n
  let vbc_hi = -9
  let vce_lo = 9
  let vce_hi = -9
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
    let vce = v($iq_c[$k]) - v($iq_e[$k])
    let vbc = v($iq_b[$k]) - v($iq_c[$k])
    let vbc_hi = hi(vecmax(vbc*late - 9*(1 - late)), vbc_hi)
    let vce_lo = lo(vecmin(vce*late + 9*(1 - late)), vce_lo)
    let vce_hi = hi(vecmax(vce*late - 9*(1 - late)), vce_hi)
  end
  set iq_stress = ( $iq_stress $&vbc_hi $&vce_lo $&vce_hi )

  let vbc_hi = -9
  let vce_lo = 9
  let vce_hi = -9
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
    let vce = v($d2_c[$k]) - v($d2_e[$k])
    let vbc = v($d2_b[$k]) - v($d2_c[$k])
    let vbc_hi = hi(vecmax(vbc*late - 9*(1 - late)), vbc_hi)
    let vce_lo = lo(vecmin(vce*late + 9*(1 - late)), vce_lo)
    let vce_hi = hi(vecmax(vce*late - 9*(1 - late)), vce_hi)
  end
  set d2_stress = ( $d2_stress $&vbc_hi $&vce_lo $&vce_hi )

  let vbc_hi = -9
  let vce_lo = 9
  let vce_hi = -9
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let vce = v($buf_c[$k]) - v($buf_e[$k])
    let vbc = v($buf_b[$k]) - v($buf_c[$k])
    let vbc_hi = hi(vecmax(vbc*late - 9*(1 - late)), vbc_hi)
    let vce_lo = lo(vecmin(vce*late + 9*(1 - late)), vce_lo)
    let vce_hi = hi(vecmax(vce*late - 9*(1 - late)), vce_hi)
  end
  set buf_stress = ( $buf_stress $&vbc_hi $&vce_lo $&vce_hi )

  * input load on one tank side, first harmonic over 8 input cycles
  linearize v(clkp) v(vcc) i(vmp)
  let omega = 2*pi*12.8e9
  let window = (time ge 1.25n) * (time lt 1.875n)
  let vin = v(clkp) - v(vcc)
  let vc = mean(vin*cos(omega*time)*window)
  let vs = mean(vin*sin(omega*time)*window)
  let ic = mean(i(vmp)*cos(omega*time)*window)
  let is = mean(i(vmp)*sin(omega*time)*window)
  let cin_ff = 1e15*(ic*vs - is*vc)/(vc*vc + vs*vs)/omega
  let rin_kohm = 1e-3*(vc*vc + vs*vs)/(ic*vc + is*vs)
  print cin_ff rin_kohm
end

* worse of the two swings
let tank_small_vpp = $tank[1]
let tank_large_vpp = $tank[2]
let phase_small_deg = $phase[1]
let phase_large_deg = $phase[2]
let quad_small_deg = $quad[1]
let quad_large_deg = $quad[2]
let quad_error_deg = hi(quad_small_deg, quad_large_deg)
print tank_small_vpp tank_large_vpp phase_small_deg phase_large_deg
print quad_small_deg quad_large_deg quad_error_deg
let iq_vbc_max_v = hi($iq_stress[1], $iq_stress[4])
let iq_vce_min_v = lo($iq_stress[2], $iq_stress[5])
let iq_vce_max_v = hi($iq_stress[3], $iq_stress[6])
let div2_vbc_max_v = hi($d2_stress[1], $d2_stress[4])
let div2_vce_min_v = lo($d2_stress[2], $d2_stress[5])
let div2_vce_max_v = hi($d2_stress[3], $d2_stress[6])
let buf_vbc_max_v = hi($buf_stress[1], $buf_stress[4])
let buf_vce_min_v = lo($buf_stress[2], $buf_stress[5])
let buf_vce_max_v = hi($buf_stress[3], $buf_stress[6])
print iq_vbc_max_v iq_vce_min_v iq_vce_max_v
print div2_vbc_max_v div2_vce_min_v div2_vce_max_v
print buf_vbc_max_v buf_vce_min_v buf_vce_max_v
.endc
.end
