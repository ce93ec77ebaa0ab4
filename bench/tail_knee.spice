tailknee: knee of each CML tail device from its output characteristic
* ----------------------------------------------------------------------------
* tail_knee.spice  CML tail device knees, DC sweep
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
VCC    vcc   0     {vcc}
VDD    vdd   0     {vdd}
REN    vdd   en    1k

* Outputs that no block here takes sink into a 1 V rail.
XBIAS  en spare ibiq ib2 spare spare spare ibbi spare spare spare vcc vdd 0 bias
VSPARE spare 0     1.0

* Each block sets its tail gate or base from its own reference, so the blocks
* stand here with their clocks and inputs at vcc.
XIQ    vcc   vcc   ip    in    qp    qn    ibiq  vcc   0 div2_iq
XD2    vcc   vcc   d2p   d2n   ib2   vcc   0     div2
XBUF   vcc   vcc   bop   bon   0 0 0 0 0 0 ibbi  vcc   vdd   0 cml_buf

* ----------------------------------------------------------------------------
* tail devices under test
* ----------------------------------------------------------------------------
* One unit of each tail at its own size, on the gate or base voltage of its
* block. The parallel units of a tail share its knee voltage.
VSW    sweep 0     0
VIQ    sweep diq   0
XMIQ   diq   ibiq  0     0    sg13_hv_nmos w=56e-6 l=1e-6 ng=28 m=1
VD2    sweep dd2   0
XMD2   dd2   ib2   0     0    sg13_hv_nmos w=80e-6 l=1e-6 ng=40 m=1

* The HBT bases follow the buffer's reference through a unity buffer, because
* their base current near saturation would otherwise pull that node down.
EBB    bb    0     ibbi  0    1
VBT    sweep cbt   0
XQBT   cbt   bb    ebt   0    npn13G2 Nx=6
XRBT   ebt   0     0          rppd w=2e-6 l=2.82e-6 b=0 m=1
VBM    sweep cbm   0
XQBM   cbm   bb    ebm   0    npn13G2 Nx=6
XRBM   ebm   0     0          rppd w=2e-6 l=2.4e-6 b=0 m=1

.control
* ============================================================================
* Sweep and knees
* ============================================================================
* The knee is the highest voltage across the device at which its current lies
* 1% below the straight line through its currents at 1.0 and 1.3 V on the
* swept node, and below the first of them. The line keeps the output
* conductance out of the knee. The HBTs' emitter resistors take about 0.2 V,
* so their line runs through about 0.8 and 1.1 V collector to emitter.
dc vsw 0 1.5 5m
let vmos = v(sweep)
let vbt = v(sweep) - v(ebt)
let vbm = v(sweep) - v(ebm)
let iq_ma = 1e3*i(viq)
let div2_ma = 1e3*i(vd2)
let buf_ma = 1e3*i(vbt)
let buf_input_ma = 1e3*i(vbm)

set names = ( iq div2 buf buf_input )
set volts = ( vmos vmos vbt vbm )
foreach k 1 2 3 4
  let x = $volts[$k]
  let y = $names[$k]_ma
  let slope = (y[260] - y[200])/(x[260] - x[200])
  let line = y[200] + slope*(x - x[200])
  let below = (y lt 0.99*line)*(x lt x[200])
  let $names[$k]_knee_v = vecmax(below*x)
  let $names[$k]_sat_ma = y[200]
end
print iq_knee_v div2_knee_v buf_knee_v buf_input_knee_v
print iq_sat_ma div2_sat_ma buf_sat_ma buf_input_sat_ma
let iq_gate_v = v(ibiq)[0]
let div2_gate_v = v(ib2)[0]
let buf_base_v = v(ibbi)[0]
print iq_gate_v div2_gate_v buf_base_v
.endc
.end
