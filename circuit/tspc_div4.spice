* ----------------------------------------------------------------------------
* tspc_div4.spice  two TSPC divide-by-two stages
* ----------------------------------------------------------------------------
* The MOS junction areas (as, ad, ps, pd) are left at 0, so the kit's
* subcircuits compute them from w and ng.

* ----------------------------------------------------------------------------
* TSPC flip-flop with its inverted output fed back
* ----------------------------------------------------------------------------
* A stage needs no reset. Every rising edge of ck inverts qb whatever the
* state of the dynamic nodes at power-up, so it cannot stall.
.subckt tspc_div4_stage ck q vdd vss

* input stage, precharged while ck is low
XMP1   n1    qb    vdd   vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1 $ 2:1 against the nmos, as in every stage
XMP2   a     ck    n1    vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1
XMN1   a     qb    vss   vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 m=1

* middle stage
XMP3   b     ck    vdd   vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1
XMN2   b     a     n2    vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 $ stacked pair, wider to match the pull-up
XMN3   n2    ck    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1

* output stage
XMP4   qb    b     vdd   vdd  sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 m=1
XMN4   qb    ck    n3    vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1
XMN5   n3    b     vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1

* output buffer, keeps the load off the dynamic node
XMP5   q     qb    vdd   vdd  sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 $ drives the next stage and its wire
XMN6   q     qb    vss   vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1

* wire loads
XWA    a     vss   cparasitic c=0.5f
XWB    b     vss   cparasitic c=0.5f
XWQB   qb    vss   cparasitic c=1f
XWQ    q     vss   cparasitic c=2f
.ends tspc_div4_stage

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
.subckt tspc_div4 in out vdd vss

XFIRST   in    half  vdd  vss  tspc_div4_stage
XSECOND  half  quarter vdd vss tspc_div4_stage

* output driver for the PFD, the logic and their wires
XMP1   outb  quarter vdd vdd  sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1
XMN1   outb  quarter vss vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1
XMP2   out   outb  vdd   vdd  sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2 m=1 $ drives the PFD, the logic and their wires
XMN2   out   outb  vss   vss  sg13_lv_nmos w=1.5e-6 l=0.13e-6 ng=1 m=1

* wire loads
XWIN   in    vss   cparasitic c=2f
XWH    half  vss   cparasitic c=2f
XWO    out   vss   cparasitic c=5f
.ends tspc_div4
