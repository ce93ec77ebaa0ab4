* ----------------------------------------------------------------------------
* pll.spice  Azote-Quad loop top level
* ----------------------------------------------------------------------------
* The 150 fF lane loads on the buffer outputs belong to the receiver and are
* placed by the testbench.
.subckt pll ref rst bias_en vco_en band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3
+ fast force sel0 sel1 sel2 high low
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5
+ chop duty_clk duty_i duty_q outip outin outqp outqn fb gray0 gray1 flag clk_ref4 vdd vcc vss

* ----------------------------------------------------------------------------
* detector, pump and filter
* ----------------------------------------------------------------------------
* ref reaches the detector through a copy of the feedback divider's output
* driver with fb's load, so both inputs switch on the same edge whatever the
* reference's own edge. lock_det and the reference divider stay on the pin.
Xrefdrv ref refd vdd vss  tspc_div4_driver
Xpfd    refd fb rst up upb dn dnb vdd vss  pfd
Xlockdet up dnb ref flag vdd vss  lock_det
Xcp     up upb dn dnb vctrl icp0 icp1 icp2 icp3 fast ib_cp vcc vdd vss  cp
Xlpf    vctrl fast vdd vss  lpf
Xvtune  vctrl force sel0 sel1 sel2 high low ib_vt vdd vss  vtune
Xrefdiv ref clk_ref4 refgray0 refgray1 vdd vss  tspc_div4

* ----------------------------------------------------------------------------
* oscillator
* ----------------------------------------------------------------------------
Xvco    tankp tankn vctrl vco_en ib_vco vcc vdd vss  vco
Xbank   tankp tankn band0 band1 band2 band3 band4 vdd vss  bank
Xcoil   tankp tankn vcc  coil

* ----------------------------------------------------------------------------
* feedback divider chain
* ----------------------------------------------------------------------------
Xiq     tankp tankn ip in qp qn ib_iq vcc vss  div2_iq
Xdiv4   ip in d4p d4n ib_div4 vcc vss  div2
Xdiv8   d4p d4n d8p d8n ib_div8 vcc vss  div2
Xcmos   d8p d8n div8 ib_cmos vcc vdd vss  cml2cmos
Xfbdiv  div8 fb gray0 gray1 vdd vss  tspc_div4

* Q sees the input pair of a third divider, so that I and Q carry equal loads
Xdummy  qp qn dummyp dummyn ib_dummy vcc vss  div2

* ----------------------------------------------------------------------------
* output buffers and duty detectors
* ----------------------------------------------------------------------------
Xbufi   ip in outip outin trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 ib_bufi vcc vdd vss  cml_buf
Xbufq   qp qn outqp outqn trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 ib_bufq vcc vdd vss  cml_buf
Xdeti   outip outin chop duty_clk duty_i vcc vdd vss  duty_det
Xdetq   outqp outqn chop duty_clk duty_q vcc vdd vss  duty_det

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
Xbias   bias_en ib_vco ib_iq ib_div4 ib_div8 ib_dummy ib_cmos ib_bufi ib_bufq ib_cp ib_vt
+       vcc vdd vss  bias

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
* Every schematic block carries the wire load of its own output net, and the
* tank nets carry the doubled load of both oscillator cells. The drawn div2_iq
* holds only its own wiring, so its four output routes are loaded here. A
* second load on up, upb, dn and dnb moved the detector's balance point by 6 ps.
XWref    ref     vss  cparasitic c=5f
XWip     ip      vss  cparasitic c=3f
XWin     in      vss  cparasitic c=3f
XWqp     qp      vss  cparasitic c=3f
XWqn     qn      vss  cparasitic c=3f
.ends pll
