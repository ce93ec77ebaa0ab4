* ----------------------------------------------------------------------------
* pfd.spice  precharge PFD of two modified TSPC samplers
* ----------------------------------------------------------------------------
* Each sampler is the eight-transistor modified TSPC flop of the precharge-type
* PFD (S. Kim et al., IEEE JSSC, May 1997; B. Razavi, "TSPC Logic", IEEE SSC
* Magazine, Fall 2016). With the data input set, the data transistors of the
* first stage take the reset: x is precharged while the clock and reset are
* low, and the rising clock then discharges y. Junction areas are left at 0,
* so the kit subcircuits compute as, ad, ps and pd from w.
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ---- input buffers ---------------------------------------------------------
XMRI1  refb  ref   vdd   vdd  sg13_lv_pmos w=1.0u  l=0.26u ng=1 m=1  $ weak: the rising input edge is pulled down
XMRI2  refb  ref   vss   vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1  $ times the edge: 6x area for its threshold spread
XMRI3  clkr  refb  vdd   vdd  sg13_lv_pmos w=8.0u  l=0.13u ng=4 m=1  $ times the edge: drives both clock gates of the sampler
XMRI4  clkr  refb  vss   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1  $ falling edge only re-arms the sampler
XMFI1  fbb   fb    vdd   vdd  sg13_lv_pmos w=1.0u  l=0.26u ng=1 m=1  $ same as ref path
XMFI2  fbb   fb    vss   vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1
XMFI3  clkf  fbb   vdd   vdd  sg13_lv_pmos w=8.0u  l=0.13u ng=4 m=1
XMFI4  clkf  fbb   vss   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1

* ---- ref sampler -----------------------------------------------------------
* With the clock low, y has no DC path and its operating point is set by
* leakage. Start every run with rst high, so that up and dn start off.
XMU1   ua    reset vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1  $ series pair, precharges xu
XMU2   xu    clkr  ua    vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1
XMU3   xu    reset vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1  $ fast discharge sets reset time
XMU4   yu    xu    vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=4 m=1  $ restores yu on reset
XMU5   yu    xu    ub    vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1  $ series pair, evaluates on the edge
XMU6   ub    clkr  vss   vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1
XMU7   ui    yu    vdd   vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=4 m=1  $ drives the output chain and reset gate
XMU8   ui    yu    vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1

* ---- fb sampler ------------------------------------------------------------
XMD1   da    reset vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1  $ same as ref sampler
XMD2   xd    clkf  da    vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1
XMD3   xd    reset vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1
XMD4   yd    xd    vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=4 m=1  $ same as ref sampler
XMD5   yd    xd    db    vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1
XMD6   db    clkf  vss   vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1
XMD7   di    yd    vdd   vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=4 m=1
XMD8   di    yd    vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1

* ---- switch drivers --------------------------------------------------------
* Each idle-side gate is the AND (NAND) of the pulse and a two-inverter copy of
* it, so it turns its switch off later and back on earlier than the output
* switch moves. Both switches of a pair are then on together at each edge and
* the pump source never sees an open circuit.
XMUA1  u1    ui    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1  $ up delay pair
XMUA2  u1    ui    vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1  $ times the edge: twice the area for its threshold spread
XMUA3  u2    u1    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=4 m=1  $ times the edge
XMUA4  u2    u1    vss   vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1
XMUA5  upb   u2    vdd   vdd  sg13_lv_pmos w=5.0u  l=0.13u ng=1 m=1  $ output switch, pull-up sized for zero net charge
XMUA6  upb   u2    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
XMUA7  un    ui    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1  $ nand of ui and u2
XMUA8  un    u2    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1
XMUA9  un    ui    um    vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1
XMUA10 um    u2    vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1
XMUA11 up    un    vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=1 m=1  $ idle switch
XMUA12 up    un    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
XMDA1  d1    di    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1  $ dn delay pair, second drives the switch
XMDA2  d1    di    vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1  $ times the edge: twice the area for its threshold spread
XMDA3  dn    d1    vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=4 m=1  $ drives the dn switch
XMDA4  dn    d1    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
XMDA5  dnb   di    vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=1 m=1  $ nand of di and dn, idle switch
XMDA6  dnb   dn    vdd   vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=1 m=1
XMDA7  dnb   di    dm    vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1
XMDA8  dm    dn    vss   vss  sg13_lv_nmos w=3.0u  l=0.13u ng=1 m=1

* ---- reset path ------------------------------------------------------------
* The NAND of up and dn resets both samplers through a second NAND with the
* external reset, and the path has no delay of its own: the samplers' own
* reset, restore and output stages keep the narrowest pulse long enough to
* turn the pump switches fully on, and every ps of added pulse multiplies the
* pump's current mismatch into static error and adds pump noise.
XMA1   both  ui    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1  $ nand of ui and di
XMA2   both  di    vdd   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1
XMA3   both  ui    na    vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1
XMA4   na    di    vss   vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1
XMR1   rstb  rst   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1  $ external reset, static
XMR2   rstb  rst   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMR3   reset both  vdd   vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=1 m=1  $ nand of both and rstb
XMR4   reset rstb  vdd   vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=1 m=1
XMR5   reset both  nr    vss  sg13_lv_nmos w=4.0u  l=0.13u ng=1 m=1
XMR6   nr    rstb  vss   vss  sg13_lv_nmos w=4.0u  l=0.13u ng=1 m=1

* ---- wire loads ------------------------------------------------------------
XWU    up    vss   cparasitic c=4f    $ outputs run to the pump
XWUB   upb   vss   cparasitic c=4f
XWD    dn    vss   cparasitic c=4f
XWDB   dnb   vss   cparasitic c=4f
XWR    reset vss   cparasitic c=3f    $ reaches both samplers
XWCR   clkr  vss   cparasitic c=2f
XWCF   clkf  vss   cparasitic c=2f

.ends pfd
