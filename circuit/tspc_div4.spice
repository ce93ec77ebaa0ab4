* ----------------------------------------------------------------------------
* tspc_div4.spice  TSPC divide-by-four with a Gray-coded state
* ----------------------------------------------------------------------------
* The MOS junction areas (as, ad, ps, pd) are left at 0, so the kit's
* subcircuits compute them from w and ng.

* ----------------------------------------------------------------------------
* TSPC flip-flop, qb holds the inverse of d after each rising edge of ck
* ----------------------------------------------------------------------------
* qb floats while ck is low and holds its level on its own capacitance, so
* the input of the other flop on it must stay a bare gate.
.subckt tspc_div4_flop ck d q qb vdd vss

* input stage, precharged while ck is low
XMP1   n1    d     vdd   vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1 $ 2:1 against the nmos, as in every stage
XMP2   a     ck    n1    vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1 $ same as XMP1, the other half of the series pull-up
XMN1   a     d     vss   vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 m=1 $ lone device against the two in series above

* middle stage
XMP3   b     ck    vdd   vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1 $ precharges b well inside a 278 ps low phase
XMN2   b     a     n2    vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ stacked pair, wider to match the pull-up
XMN3   n2    ck    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ other half of the stack

* output stage
XMP4   qb    b     vdd   vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1 $ as the other stages, the buffer keeps qb's load small
XMN4   qb    ck    n3    vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ stacked pair, wider to match the pull-up
XMN5   n3    b     vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ other half of the stack

* output buffer, keeps the load off the dynamic node
XMP5   q     qb    vdd   vdd  sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 $ drives two gate pairs and their wire
XMN6   q     qb    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ half the pmos for equal edges

* wire loads
XWA    a     vss   cparasitic c=0.5f
XWB    b     vss   cparasitic c=0.5f
XWQB   qb    vss   cparasitic c=1f
XWQ    q     vss   cparasitic c=2f
.ends tspc_div4_flop

* ----------------------------------------------------------------------------
* output driver, also the reference's way to the PFD
* ----------------------------------------------------------------------------
* The detector's input stages trip early on a slow edge, so ref and fb must
* reach it with the same edge. pll.spice places a copy of this driver on ref
* with the same load as fb.
.subckt tspc_div4_driver in out vdd vss
XMP1   outb  in    vdd   vdd  sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 $ as before the Gray state, so fb keeps its edge
XMN1   outb  in    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ half the pmos for equal edges
XMP2   out   outb  vdd   vdd  sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2 m=1 $ drives the PFD, the logic and their wires
XMN2   out   outb  vss   vss  sg13_lv_nmos w=1.5e-6 l=0.13e-6 ng=1 m=1 $ half the pmos for equal edges
XWO    out   vss   cparasitic c=5f
.ends tspc_div4_driver

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
* A twisted ring of two flops on the same clock: x takes the inverse of y and
* y takes x. Each flop's qb holds its bit (x, y) and q its inverse. The count
* (gray1, gray0) = (y, x) steps 00, 01, 11, 10 with one bit changing an edge,
* and out = not y rises on the step from 10 to 00.
*
* No reset is needed. The first rising edge after a low phase of in sets
* every flop to a rail, and the ring uses all four states of the pair, so
* any power-up state is on the cycle after one edge and none can stall.
.subckt tspc_div4 in out gray0 gray1 vdd vss

XGRAY0   in    y     xb    x     vdd  vss  tspc_div4_flop
XGRAY1   in    xb    yb    y     vdd  vss  tspc_div4_flop
XDRV     yb    out   vdd   vss   tspc_div4_driver

* gray drivers for the logic's input pins
XMP3   gray0 xb    vdd   vdd  sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 $ 5 fF of pin and route, edge near that of the flop buffer
XMN3   gray0 xb    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ half the pmos for equal edges
XMP4   gray1 yb    vdd   vdd  sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 $ same load and size as gray0
XMN4   gray1 yb    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ half the pmos for equal edges

* wire loads
XWIN   in    vss   cparasitic c=3f $ route to both flops
XWG0   gray0 vss   cparasitic c=5f $ logic pin and route
XWG1   gray1 vss   cparasitic c=5f $ logic pin and route
.ends tspc_div4
