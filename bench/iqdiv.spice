iqdiv: div2_iq quadrature, duty and input range
* ----------------------------------------------------------------------------
* iqdiv.spice  I/Q divider quadrature and range testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* The divider has its own vcc source so that its current is read alone.
VCC    vcc   0     {vcc}
VCCIQ  vcciq 0     {vcc}
VDDB   vddb  0     {vdd}

* bias currents, PTAT, 100 uA at 27 C
BBIQ   vcc   ibiq  I=100u*(temper+273.15)/300.15
BBI    vcc   ibi   I=100u*(temper+273.15)/300.15
BBQ    vcc   ibq   I=100u*(temper+273.15)/300.15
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
VMP    tankp clkp  0
VMN    tankn clkn  0

* ----------------------------------------------------------------------------
* divider and its loads
* ----------------------------------------------------------------------------
XDUT   clkp  clkn  ip    in    qp    qn    ibiq  vcciq 0 div2_iq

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

* second divider on I, its dummy on Q
XDIVI  ip    in    dip   din   ibi   vcc   0 div2
XDIVQ  qp    qn    dqp   dqn   ibq   vcc   0 div2
XWDIP  dip   0     cparasitic c=15f
XWDIN  din   0     cparasitic c=15f
XWDQP  dqp   0     cparasitic c=5f
XWDQN  dqn   0     cparasitic c=5f

.control
option method=trap

* ----------------------------------------------------------------------------
* 12.8 GHz input
* ----------------------------------------------------------------------------
tran 0.5p 3.2n 0 0.5p
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)

* quadrature and duty, four cycles after settling
meas tran ti0 when di=0 rise=10
meas tran ti1 when di=0 rise=11
meas tran ti2 when di=0 rise=12
meas tran ti3 when di=0 rise=13
meas tran ti4 when di=0 rise=14
meas tran tq0 when dq=0 rise=10
meas tran tq1 when dq=0 rise=11
meas tran tq2 when dq=0 rise=12
meas tran tq3 when dq=0 rise=13
meas tran fi0 when di=0 fall=11
meas tran fq0 when dq=0 fall=11
let period = (ti4 - ti0)/4
let lag0 = (tq0 - ti0)/period
let lag1 = (tq1 - ti1)/period
let lag2 = (tq2 - ti2)/period
let lag3 = (tq3 - ti3)/period
let lag = (lag0 - floor(lag0) + lag1 - floor(lag1) + lag2 - floor(lag2) + lag3 - floor(lag3))/4
let iq_phase_deg = 360*lag
let quad_error_deg = abs(iq_phase_deg - 90)
let high_i = (fi0 - ti0)/period
let high_q = (fq0 - tq0)/period
let duty_i_pct = 100*(high_i - floor(high_i))
let duty_q_pct = 100*(high_q - floor(high_q))
let fout_ghz = 1e-9/period
print iq_phase_deg quad_error_deg duty_i_pct duty_q_pct fout_ghz

* output levels over the last four cycles
meas tran ip_max max v(ip) from=2.575n to=3.2n
meas tran ip_min min v(ip) from=2.575n to=3.2n
meas tran qp_max max v(qp) from=2.575n to=3.2n
meas tran qp_min min v(qp) from=2.575n to=3.2n
let i_peak_v = (ip_max - ip_min)/2
let q_peak_v = (qp_max - qp_min)/2
let i_cm_drop_v = v(vcc)[0] - (ip_max + ip_min)/2
let q_cm_drop_v = v(vcc)[0] - (qp_max + qp_min)/2
print i_peak_v q_peak_v i_cm_drop_v q_cm_drop_v

* supply power, ibias excluded
meas tran icc_iq avg i(vcciq) from=1.6n to=3.1625n
let power_mw = -1e3*icc_iq*v(vcc)[0]
print power_mw

* input load on one tank side, first harmonic over 20 input cycles
linearize v(clkp) v(vcc) i(vmp)
let omega = 2*pi*12.8e9
let window = (time ge 1.6n) * (time lt 3.1625n)
let vin = v(clkp) - v(vcc)
let vc = mean(vin*cos(omega*time)*window)
let vs = mean(vin*sin(omega*time)*window)
let ic = mean(i(vmp)*cos(omega*time)*window)
let is = mean(i(vmp)*sin(omega*time)*window)
let cin_ff = 1e15*(ic*vs - is*vc)/(vc*vc + vs*vs)/omega
let rin_kohm = 1e-3*(vc*vc + vs*vs)/(ic*vc + is*vs)
print cin_ff rin_kohm
setplot tran1

* ----------------------------------------------------------------------------
* range ends, at the smallest tank swing
* ----------------------------------------------------------------------------
* Each run counts rising zero crossings of the clock and of I from 1 ns on.
alter @vckp[sin] = [ 0 0.15 11.5e9 0 0 0 ]
alter @vckn[sin] = [ 0 0.15 11.5e9 0 0 180 ]
tran 0.5p 2.5n 0 0.5p
let ck = v(clkp) - v(clkn)
let di = v(ip) - v(in)
let n = length(di)
let late = time[1,n-1] gt 1n
let up_ck = (ck[1,n-1] gt 0) * (ck[0,n-2] le 0) * late
let up_i = (di[1,n-1] gt 0) * (di[0,n-2] le 0) * late
let clock_count_11g5 = mean(up_ck)*length(up_ck)
let i_count_11g5 = mean(up_i)*length(up_i)
print clock_count_11g5 i_count_11g5

alter @vckp[sin] = [ 0 0.15 14.1e9 0 0 0 ]
alter @vckn[sin] = [ 0 0.15 14.1e9 0 0 180 ]
tran 0.5p 2.5n 0 0.5p
let ck = v(clkp) - v(clkn)
let di = v(ip) - v(in)
let n = length(di)
let late = time[1,n-1] gt 1n
let up_ck = (ck[1,n-1] gt 0) * (ck[0,n-2] le 0) * late
let up_i = (di[1,n-1] gt 0) * (di[0,n-2] le 0) * late
let clock_count_14g1 = mean(up_ck)*length(up_ck)
let i_count_14g1 = mean(up_i)*length(up_i)
print clock_count_14g1 i_count_14g1
.endc
.end
