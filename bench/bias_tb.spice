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

XBIAS  en p1 p2 p3 p4 p5 p6 p7 p8 pc pvt vcc vdd 0 bias

* ============================================================================
* Consumer references
* ============================================================================
* Each CML consumer sinks its current through an npn13G2 diode over a 2 kohm
* emitter resistor (about 1.0 V). The pump takes iconst in an NMOS diode.
VS1    p1 l1 0
VS2    p2 l2 0
VS3    p3 l3 0
VS4    p4 l4 0
VS5    p5 l5 0
VS6    p6 l6 0
VS7    p7 l7 0
VSC    pc lc 0
XQL1   l1 l1 e1 0 npn13G2 Nx=1
XQL2   l2 l2 e2 0 npn13G2 Nx=1
XQL3   l3 l3 e3 0 npn13G2 Nx=1
XQL4   l4 l4 e4 0 npn13G2 Nx=1
XQL5   l5 l5 e5 0 npn13G2 Nx=1
XQL6   l6 l6 e6 0 npn13G2 Nx=1
XQL7   l7 l7 e7 0 npn13G2 Nx=1
XRL1   e1 0 0 rppd w=1u l=7.5u b=0 m=1
XRL2   e2 0 0 rppd w=1u l=7.5u b=0 m=1
XRL3   e3 0 0 rppd w=1u l=7.5u b=0 m=1
XRL4   e4 0 0 rppd w=1u l=7.5u b=0 m=1
XRL5   e5 0 0 rppd w=1u l=7.5u b=0 m=1
XRL6   e6 0 0 rppd w=1u l=7.5u b=0 m=1
XRL7   e7 0 0 rppd w=1u l=7.5u b=0 m=1
XML    lc lc 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1

* Port voltage of iptat8 swept over the compliance range
VP8    p8 0 1.0

.control
* operating point
op
let iv = vector(8)
let iv[0] = i(vs1)
let iv[1] = i(vs2)
let iv[2] = i(vs3)
let iv[3] = i(vs4)
let iv[4] = i(vs5)
let iv[5] = i(vs6)
let iv[6] = i(vs7)
let iv[7] = i(vp8)
let i_ptat = mean(iv)
let i_const = i(vsc)
let i_vcc = -i(vcc)
let i_vdd = -i(vdd)
let i_out = 8*i_ptat + i_const
let power_mw = 1e3*(i_vcc*v(vcc) + i_vdd*v(vdd))
let core_mw = 1e3*((i_vcc - i_out)*v(vcc) + i_vdd*v(vdd))
let ptat_ua = 1e6*i_ptat
let ptat_spread_pct = 100*(vecmax(iv) - vecmin(iv))/i_ptat
let const_ua = 1e6*i_const
let port_hbt_v = v(p1)
let port_nmos_v = v(pc)
print ptat_ua ptat_spread_pct const_ua port_hbt_v port_nmos_v power_mw core_mw

* compliance over 0.3 to 1.3 V, and up to 1.85 V for the stacked div2_iq reference
dc vp8 0.3 1.85 0.05
let ip8 = i(vp8)
let low_part = ip8[0,20]
let compliance_pct = 100*(vecmax(low_part) - vecmin(low_part))/mean(low_part)
let compliance_185_pct = 100*(vecmax(ip8) - vecmin(ip8))/mean(low_part)
print compliance_pct compliance_185_pct

* temperature slope
dc temp 0 50 5
let ip = i(vs1)
let ic = i(vsc)
let ptat_slope_na_per_k = 1e9*(ip[10] - ip[0])/50
let ptat_slope_ppm_per_k = 1e6*(ip[10] - ip[0])/(50*ip[5])
let const_tc_ppm_per_k = 1e6*(ic[10] - ic[0])/(50*ic[5])
print ptat_slope_na_per_k ptat_slope_ppm_per_k const_tc_ppm_per_k

* start-up and enable
tran 1n 5u uic
let it = i(vs1)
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
