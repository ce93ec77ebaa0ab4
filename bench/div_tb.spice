divchain: divider chain from the tank to the feedback clock
* ----------------------------------------------------------------------------
* div_tb.spice  divider chain testbench, tank to fb
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* Every block has its own supply source so that its power is read alone.
VCC    vcc   0     {vcc}
VCCIQ  vcciq 0     {vcc}
VCC2   vcc2  0     {vcc}
VCC3   vcc3  0     {vcc}
VCCQ   vccq  0     {vcc}
VCCC   vccc  0     {vcc}
VDDC   vddc  0     {vdd}
VDDT   vddt  0     {vdd}
VDDB   vddb  0     {vdd}

* bias currents, PTAT, 100 uA at 27 C
BBIQ   vcc   ibiq  I=100u*(temper+273.15)/300.15
BB2    vcc   ib2   I=100u*(temper+273.15)/300.15
BB3    vcc   ib3   I=100u*(temper+273.15)/300.15
BBQ    vcc   ibq   I=100u*(temper+273.15)/300.15
BBC    vcc   ibc   I=100u*(temper+273.15)/300.15
BBBI   vcc   ibbi  I=100u*(temper+273.15)/300.15
BBBQ   vcc   ibbq  I=100u*(temper+273.15)/300.15

* ----------------------------------------------------------------------------
* tank drive
* ----------------------------------------------------------------------------
* 0.9 V peak-to-peak differential, mid-way in the tank's 0.6 to 1.2 V range
VCKP   sp    vcc   sin(0 0.225 12.8e9 0 0 0)
VCKN   sn    vcc   sin(0 0.225 12.8e9 0 0 180)
RSP    sp    tankp 25
RSN    sn    tankn 25

* tank to divider wire, doubled because it runs across the oscillator
XWTP   tankp 0     cparasitic c=10f
XWTN   tankn 0     cparasitic c=10f

* ----------------------------------------------------------------------------
* chain
* ----------------------------------------------------------------------------
XIQ    tankp tankn ip    in    qp    qn    ibiq  vcciq 0 div2_iq
XD2    ip    in    d2p   d2n   ib2   vcc2  0     div2
XD3    d2p   d2n   d3p   d3n   ib3   vcc3  0     div2
XDQ    qp    qn    dqp   dqn   ibq   vccq  0     div2
XCONV  d3p   d3n   ck    ibc   vccc  vddc  0     cml2cmos
XTSPC  ck    fb    vddt  0     tspc_div4

* output buffers at trim code 0, each phase into 150 fF, and the I and Q routes
XBUFI  ip    in    boip  boin  0 0 0 0 0 0 ibbi  vcc   vddb  0 cml_buf
XBUFQ  qp    qn    boqp  boqn  0 0 0 0 0 0 ibbq  vcc   vddb  0 cml_buf
CLIP   boip  0     150f
CLIN   boin  0     150f
CLQP   boqp  0     150f
CLQN   boqn  0     150f
XWIP   ip    0     cparasitic c=10f
XWIN   in    0     cparasitic c=10f
XWQP   qp    0     cparasitic c=10f
XWQN   qn    0     cparasitic c=10f

* routes between the blocks, doubled along the chain
XWD2P  d2p   0     cparasitic c=10f
XWD2N  d2n   0     cparasitic c=10f
XWD3P  d3p   0     cparasitic c=10f
XWD3N  d3n   0     cparasitic c=10f
XWDQP  dqp   0     cparasitic c=5f
XWDQN  dqn   0     cparasitic c=5f
XWCK   ck    0     cparasitic c=10f

* PFD input estimate and route
CFB    fb    0     10f

.control
option method=trap
define hi(x, y) (x gt y)*x + (x le y)*y
define lo(x, y) (x lt y)*x + (x ge y)*y

* ----------------------------------------------------------------------------
* 12.8 GHz input, 14 ns
* ----------------------------------------------------------------------------
tran 1p 14n 0 1.5p

* division ratio over three fb cycles
meas tran tf2 when v(fb)=0.6 rise=2
meas tran tf5 when v(fb)=0.6 rise=5
let fb_mhz = 3e-6/(tf5 - tf2)
let ratio = 12.8e9*(tf5 - tf2)/3
print fb_mhz ratio

* power of each block over the same cycles
meas tran i_iq avg i(vcciq) from=$&tf2 to=$&tf5
meas tran i_d2 avg i(vcc2) from=$&tf2 to=$&tf5
meas tran i_d3 avg i(vcc3) from=$&tf2 to=$&tf5
meas tran i_dq avg i(vccq) from=$&tf2 to=$&tf5
meas tran i_cc avg i(vccc) from=$&tf2 to=$&tf5
meas tran i_dc avg i(vddc) from=$&tf2 to=$&tf5
meas tran i_dt avg i(vddt) from=$&tf2 to=$&tf5
let vcc_v = v(vcc)[0]
let vdd_v = v(vddc)[0]
let p_div2_iq_mw = -1e3*i_iq*vcc_v
let p_div2_second_mw = -1e3*i_d2*vcc_v
let p_div2_third_mw = -1e3*i_d3*vcc_v
let p_div2_dummy_mw = -1e3*i_dq*vcc_v
let p_cml2cmos_mw = -1e3*(i_cc*vcc_v + i_dc*vdd_v)
let p_tspc_div4_mw = -1e3*i_dt*vdd_v
print p_div2_iq_mw p_div2_second_mw p_div2_third_mw p_div2_dummy_mw p_cml2cmos_mw p_tspc_div4_mw

* levels, peak single-ended and common mode below vcc
meas tran ip_max max v(ip) from=$&tf2 to=$&tf5
meas tran ip_min min v(ip) from=$&tf2 to=$&tf5
meas tran d2_max max v(d2p) from=$&tf2 to=$&tf5
meas tran d2_min min v(d2p) from=$&tf2 to=$&tf5
meas tran d3_max max v(d3p) from=$&tf2 to=$&tf5
meas tran d3_min min v(d3p) from=$&tf2 to=$&tf5
meas tran ck_max max v(ck) from=$&tf2 to=$&tf5
meas tran ck_min min v(ck) from=$&tf2 to=$&tf5
let i_peak_v = (ip_max - ip_min)/2
let i_cm_drop_v = vcc_v - (ip_max + ip_min)/2
let d2_peak_v = (d2_max - d2_min)/2
let d2_cm_drop_v = vcc_v - (d2_max + d2_min)/2
let d3_peak_v = (d3_max - d3_min)/2
let d3_cm_drop_v = vcc_v - (d3_max + d3_min)/2
print i_peak_v i_cm_drop_v d2_peak_v d2_cm_drop_v d3_peak_v d3_cm_drop_v ck_max ck_min

* ----------------------------------------------------------------------------
* HBT voltages after settling
* ----------------------------------------------------------------------------
* One entry for each distinct collector, base and emitter net of the CML
* dividers. The cml2cmos reference is a diode and is left out.
let vce_max = -9
let vce_min = 9
let vbc_max = -9
set collector = ( in ip in ip xiq.xmaster.sense xiq.xmaster.hold xiq.xmaster.tail qn qp qn
+ qp xiq.xslave.sense xiq.xslave.hold xiq.xslave.tail xiq.rc xiq.fc d2n d2p d2n d2p
+ xd2.xmaster.sense xd2.xmaster.hold xd2.xmaster.tail xd2.sn xd2.sp xd2.sn xd2.sp
+ xd2.xslave.sense xd2.xslave.hold xd2.xslave.tail ib2 d3n d3p d3n d3p xd3.xmaster.sense
+ xd3.xmaster.hold xd3.xmaster.tail xd3.sn xd3.sp xd3.sn xd3.sp xd3.xslave.sense
+ xd3.xslave.hold xd3.xslave.tail ib3 dqn dqp dqn dqp xdq.xmaster.sense xdq.xmaster.hold
+ xdq.xmaster.tail xdq.sn xdq.sp xdq.sn xdq.sp xdq.xslave.sense xdq.xslave.hold
+ xdq.xslave.tail ibq vcciq )
set base = ( qn qp ip in xiq.ckp xiq.ckn xiq.bias ip in qp qn xiq.ckn xiq.ckp xiq.bias
+ xiq.bias ibiq xd2.sn xd2.sp d2p d2n xd2.ckp xd2.ckn ib2 d2p d2n xd2.sp xd2.sn xd2.ckn
+ xd2.ckp ib2 ib2 xd3.sn xd3.sp d3p d3n xd3.ckp xd3.ckn ib3 d3p d3n xd3.sp xd3.sn xd3.ckn
+ xd3.ckp ib3 ib3 xdq.sn xdq.sp dqp dqn xdq.ckp xdq.ckn ibq dqp dqn xdq.sp xdq.sn xdq.ckn
+ xdq.ckp ibq ibq xiq.vdiv )
set emitter = ( xiq.xmaster.sense xiq.xmaster.sense xiq.xmaster.hold xiq.xmaster.hold
+ xiq.xmaster.tail xiq.xmaster.tail xiq.xmaster.te1 xiq.xslave.sense xiq.xslave.sense
+ xiq.xslave.hold xiq.xslave.hold xiq.xslave.tail xiq.xslave.tail xiq.xslave.te1 xiq.re1
+ xiq.bias xd2.xmaster.sense xd2.xmaster.sense xd2.xmaster.hold xd2.xmaster.hold
+ xd2.xmaster.tail xd2.xmaster.tail xd2.xmaster.te xd2.xslave.sense xd2.xslave.sense
+ xd2.xslave.hold xd2.xslave.hold xd2.xslave.tail xd2.xslave.tail xd2.xslave.te xd2.re
+ xd3.xmaster.sense xd3.xmaster.sense xd3.xmaster.hold xd3.xmaster.hold xd3.xmaster.tail
+ xd3.xmaster.tail xd3.xmaster.te xd3.xslave.sense xd3.xslave.sense xd3.xslave.hold
+ xd3.xslave.hold xd3.xslave.tail xd3.xslave.tail xd3.xslave.te xd3.re xdq.xmaster.sense
+ xdq.xmaster.sense xdq.xmaster.hold xdq.xmaster.hold xdq.xmaster.tail xdq.xmaster.tail
+ xdq.xmaster.te xdq.xslave.sense xdq.xslave.sense xdq.xslave.hold xdq.xslave.hold
+ xdq.xslave.tail xdq.xslave.tail xdq.xslave.te xdq.re xiq.vclk )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
+ 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60
+ 61 62
  let late = time ge 4n
  let vce = v($collector[$k]) - v($emitter[$k])
  let vbc = v($base[$k]) - v($collector[$k])
  let vce_max = hi(vecmax(vce*late), vce_max)
  let vce_min = lo(vecmin(vce*late + 9*(1 - late)), vce_min)
  let vbc_max = hi(vecmax(vbc*late - 9*(1 - late)), vbc_max)
end
print vce_max vce_min vbc_max
.endc
.end
