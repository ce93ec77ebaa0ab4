* bias_tb
* ----------------------------------------------------------------------------
* bias_tb.spice  bias outputs into consumer loads, sweeps, start-up
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and enable
* ============================================================================
* The transient starts from 0 V everywhere (uic). Both supplies ramp in 200 ns
* with en following vdd, en is dropped at 2 us and raised again at 3 us.
VCC    vcc   0  dc {vcc} pwl(0 0 200n {vcc})
VDD    vdd   0  dc {vdd} pwl(0 0 200n {vdd})
VEN    ensrc 0  dc {vdd} pwl(0 0 200n {vdd} 2u {vdd} 2.05u 0 3u 0 3.05u {vdd})
REN    ensrc en 1k
CEN    en    0  5f

XBIAS  en pvco piq pdiv4 pdiv8 pdummy pcmos pbufi pbufq pcp pvt vcc vdd 0 bias

* ============================================================================
* Consumer references
* ============================================================================
* Each output sinks into the input device of the block that takes it, through
* a 0 V source that reads its current.
VSVCO  pvco   lvco   0
VSIQ   piq    liq    0
VSD4   pdiv4  ldiv4  0
VSD8   pdiv8  ldiv8  0
VSDUM  pdummy ldummy 0
VSCMOS pcmos  lcmos  0
VSBI   pbufi  lbufi  0
VSBQ   pbufq  lbufq  0
VSCP   pcp    lcp    0
VSVT   pvt    lvt    0

* vco and cml_buf, npn13G2 diode over 2 kohm
XQVCO  lvco  lvco  evco  0 npn13G2 Nx=1
XRVCO  evco  0     0     rppd w=1u l=7.5u b=0 m=1
XQBI   lbufi lbufi ebufi 0 npn13G2 Nx=1
XRBI   ebufi 0     0     rppd w=1u l=7.5u b=0 m=1
XQBQ   lbufq lbufq ebufq 0 npn13G2 Nx=1
XRBQ   ebufq 0     0     rppd w=1u l=7.5u b=0 m=1

* div2_iq and div2, sg13_hv_nmos diode of eight 2 um fingers
XMIQ   liq    liq    0 0 sg13_hv_nmos w=16u l=1u ng=8 m=1
XMD4   ldiv4  ldiv4  0 0 sg13_hv_nmos w=16u l=1u ng=8 m=1
XMD8   ldiv8  ldiv8  0 0 sg13_hv_nmos w=16u l=1u ng=8 m=1
XMDUM  ldummy ldummy 0 0 sg13_hv_nmos w=16u l=1u ng=8 m=1

* cml2cmos, npn13G2 diode, with a source that moves the port for the
* compliance sweep
VPCMOS lcmos  dcmos  0
XQCMOS dcmos  dcmos  0 0 npn13G2 Nx=1

* pump, sg13_lv_nmos diode
XMCP   lcp    lcp    0 0 sg13_lv_nmos w=32u l=2u ng=64 m=1

* vtune ladder, 36 kohm of rppd puts its top tap at 0.9 V
XRVT   lvt    0      0     rppd w=0.5u l=70u b=0 m=1

* a CML load resistor, read on its own
VRL    rload  0      1
XRL    rload  0      0     rppd w=1u l=2.42u b=0 m=1

.control
* ============================================================================
* Operating point
* ============================================================================
op
let ivco_ua = 1e6*i(vsvco)
let iiq_ua = 1e6*i(vsiq)
let idiv4_ua = 1e6*i(vsd4)
let idiv8_ua = 1e6*i(vsd8)
let idummy_ua = 1e6*i(vsdum)
let icmos_ua = 1e6*i(vscmos)
let ibufi_ua = 1e6*i(vsbi)
let ibufq_ua = 1e6*i(vsbq)
let icp_ua = 1e6*i(vscp)
let ivtune_ua = 1e6*i(vsvt)
print ivco_ua iiq_ua idiv4_ua idiv8_ua idummy_ua icmos_ua ibufi_ua ibufq_ua icp_ua ivtune_ua

let cml = vector(7)
let cml[0] = iiq_ua
let cml[1] = idiv4_ua
let cml[2] = idiv8_ua
let cml[3] = idummy_ua
let cml[4] = icmos_ua
let cml[5] = ibufi_ua
let cml[6] = ibufq_ua
let cml_ua = mean(cml)
let cml_spread_pct = 100*(vecmax(cml) - vecmin(cml))/cml_ua
let i_out = 1e-6*(ivco_ua + 7*cml_ua + icp_ua + ivtune_ua)
let power_mw = -1e3*(i(vcc)*v(vcc) + i(vdd)*v(vdd))
let core_mw = power_mw - 1e3*i_out*v(vcc)
let port_hbt_v = v(pbufi)
let port_nmos_v = v(piq)
let ladder_top_v = v(pvt)
print cml_ua cml_spread_pct port_hbt_v port_nmos_v ladder_top_v power_mw core_mw

* ============================================================================
* Compliance
* ============================================================================
* icmos port from about 0.3 V to 1.85 V, the stacked references included
dc vpcmos -0.6 0.95 0.05
let port = v(pcmos)
let current = i(vscmos)
let low_part = current[0,20]
let compliance_pct = 100*(vecmax(low_part) - vecmin(low_part))/mean(low_part)
let compliance_185_pct = 100*(vecmax(current) - vecmin(current))/mean(low_part)
let port_low_v = port[0]
let port_high_v = port[length(port) - 1]
print port_low_v port_high_v compliance_pct compliance_185_pct

* ============================================================================
* Temperature
* ============================================================================
* A CML output times an rppd resistor is the swing that it sets, so its
* slope is read against the resistor's own.
dc temp -40 125 5
let icml = i(vsiq)
let ivco = i(vsvco)
let ipump = i(vscp)
let last = length(icml) - 1
let mid = 13
let ptat_slope_ppm_per_k = 1e6*(ivco[last] - ivco[0])/(165*ivco[mid])
let const_tc_ppm_per_k = 1e6*(ipump[last] - ipump[0])/(165*ipump[mid])
let cml_tc_ppm_per_k = 1e6*(icml[last] - icml[0])/(165*icml[mid])
let swing = -icml/i(vrl)
let swing_tc_ppm_per_k = 1e6*(swing[last] - swing[0])/(165*swing[mid])
print ptat_slope_ppm_per_k const_tc_ppm_per_k cml_tc_ppm_per_k swing_tc_ppm_per_k

* ============================================================================
* Start-up and enable
* ============================================================================
tran 1n 5u uic
let it = i(vsiq)
meas tran on_first find it at=1.9u
meas tran off_current find it at=2.9u
meas tran on_second find it at=4.9u
let target = 0.9*on_first
meas tran t_rise1 when it=target cross=1
meas tran t_rise2 when it=target td=3u cross=1
let start_ns = 1e9*t_rise1
let restart_ns = 1e9*(t_rise2 - 3.025u)
let off_na = 1e9*abs(off_current)
let restart_ratio = on_second/on_first
print start_ns restart_ns off_na restart_ratio
.endc
.end
