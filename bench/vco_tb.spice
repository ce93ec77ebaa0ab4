* vco_tb
* ----------------------------------------------------------------------------
* vco_tb.spice  oscillator at one band, swing, current, Kvco, stress
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies, bias and controls
* ============================================================================
* The tank current returns through VCT at the coil centre tap, so i(vct) is
* the tail current. The bias block feeds the oscillator and the I/Q divider,
* its unused outputs return to vss, and it stays on when the oscillator's en
* goes low.
VCC    vcc    0  {vcc}
VCCO   vcco   0  {vcc}
VCT    vct    0  {vcc}
VDD    vdd    0  {vdd}
VDDO   vddo   0  {vdd}
VEN    ensrc  0  {vdd}
REN    ensrc  en 1k
VENB   enbias 0  {vdd}
VCTRL  vctrl  0  0.6

XBIAS  enbias ibvco ibiq 0 0 0 0 0 0 0 0 vcc vdd 0 bias

* band 18 (10010), the band nearest 12.8 GHz at 0.6 V
VB0    band0  0  0
VB1    band1  0  {vdd}
VB2    band2  0  0
VB3    band3  0  0
VB4    band4  0  {vdd}

* ============================================================================
* Oscillator and its load
* ============================================================================
XVCO   tankp tankn vctrl en ibvco vcco vddo 0 vco
XBANK  tankp tankn band0 band1 band2 band3 band4 vdd 0 bank
XCOIL  tankp tankn vct coil
XIQ    tankp tankn ip in qp qn ibiq vcc 0 div2_iq

* routes of the drawn divider's outputs, as in the loop
XWIP   ip  0  cparasitic c=3f
XWIN   in  0  cparasitic c=3f
XWQP   qp  0  cparasitic c=3f
XWQN   qn  0  cparasitic c=3f

* The tank nets carry no top-level load here, as in the loop, because vco and
* bank each hold the doubled wiring of both nets.

* next-stage inputs on the I/Q outputs, estimated at 20 fF each
CIP    ip  0  20f
CIN    in  0  20f
CQP    qp  0  20f
CQN    qn  0  20f

* 4 fC kick to start the tank from its balanced operating point
IKICK  tankp tankn dc 0 ac 1 pulse(0 100u 10p 10p 10p 30p 1)

.control

* ============================================================================
* Frequency, swing and stress at 0.6 V
* ============================================================================
tran 1.5p 3.5n
meas tran t1 when v(tankp)=v(tankn) cross=40
meas tran t2 when v(tankp)=v(tankn) cross=80
meas tran supply avg v(vcc) from=3n to=3.5n
meas tran logic avg v(vdd) from=3n to=3.5n
let f_ghz = 20/(t2-t1)/1e9
let vd = v(tankp)-v(tankn)
meas tran swing_vpp pp vd from=3n to=3.5n
meas tran itail avg i(vct) from=3n to=3.5n
meas tran iport avg i(vcco) from=3n to=3.5n
meas tran ivdd avg i(vddo) from=3n to=3.5n
let itail_ma = -itail*1e3
let power_mw = -(itail+iport)*supply*1e3 - ivdd*logic*1e3

* pair and tail stress over the last cycles
let vce1 = v(tankp)-v(xvco.tail)
let vce2 = v(tankn)-v(xvco.tail)
let vbc1 = v(xvco.basep)-v(tankp)
let vbc2 = v(xvco.basen)-v(tankn)
let vcet = v(xvco.tail)-v(xvco.et1)
let vbct = v(xvco.tbase)-v(xvco.tail)
meas tran vce1max max vce1 from=2.5n to=3.5n
meas tran vce2max max vce2 from=2.5n to=3.5n
meas tran vbc1max max vbc1 from=2.5n to=3.5n
meas tran vbc2max max vbc2 from=2.5n to=3.5n
meas tran vcetmax max vcet from=2.5n to=3.5n
meas tran vbctmax max vbct from=2.5n to=3.5n
let vce_max_v = vce1max
if vce2max > vce_max_v
  let vce_max_v = vce2max
end
if vcetmax > vce_max_v
  let vce_max_v = vcetmax
end
let vbc_max_v = vbc1max
if vbc2max > vbc_max_v
  let vbc_max_v = vbc2max
end
if vbctmax > vbc_max_v
  let vbc_max_v = vbctmax
end
print f_ghz swing_vpp itail_ma power_mw vce_max_v vbc_max_v
let fosc = f_ghz*1e9
set fac = "$&fosc"
let fbase = floor(f_ghz*1e3)
set fbase = $&fbase

* ============================================================================
* Kvco at 0.3, 0.6 and 0.9 V
* ============================================================================
* Each slope is taken over 0.1 V inside the window, centred at 0.6 V. The
* frequencies are kept as offsets from the first run to hold their digits.
set fk = ( )
foreach vset 0.3 0.4 0.55 0.65 0.8 0.9
  alter vctrl dc = $vset
  tran 1.5p 3.5n
  meas tran ta when v(tankp)=v(tankn) cross=40
  meas tran tb when v(tankp)=v(tankn) cross=80
  let fmhz = 20/(tb-ta)/1e6-$fbase
  set fk = ( $fk $&fmhz )
end
let kvco03_mhz_per_v = ($fk[2]-$fk[1])/0.1
let kvco06_mhz_per_v = ($fk[4]-$fk[3])/0.1
let kvco09_mhz_per_v = ($fk[6]-$fk[5])/0.1
let kmax = kvco03_mhz_per_v
let kmin = kvco03_mhz_per_v
if kvco06_mhz_per_v > kmax
  let kmax = kvco06_mhz_per_v
end
if kvco09_mhz_per_v > kmax
  let kmax = kvco09_mhz_per_v
end
if kvco06_mhz_per_v < kmin
  let kmin = kvco06_mhz_per_v
end
if kvco09_mhz_per_v < kmin
  let kmin = kvco09_mhz_per_v
end
let kvco_spread_pct = 100*(kmax-kmin)/kvco06_mhz_per_v
print kvco03_mhz_per_v kvco06_mhz_per_v kvco09_mhz_per_v kvco_spread_pct

* ============================================================================
* Start-up margin
* ============================================================================
* Small-signal estimate at the balanced operating point and 0.6 V: the pair's
* negative conductance across the tank, over the tank's own loss with the tail
* off, both read at the running frequency.
alter vctrl dc = 0.6
ac lin 1 $fac $fac
let yon = real(1/(v(tankp)-v(tankn)))
set yonv = $&yon

* en low, tail off
alter ven dc = 0
op
let itail_off_ua = -i(vct)*1e6
let ibias_off_mv = v(ibvco)*1e3
print itail_off_ua ibias_off_mv
ac lin 1 $fac $fac
let yoff = real(1/(v(tankp)-v(tankn)))
let startup_margin = (yoff-$yonv)/yoff
print startup_margin
.endc
.end
