* ----------------------------------------------------------------------------
* div2.spice  HBT CML divide-by-two
* ----------------------------------------------------------------------------
* The MOS junction areas are left at 0, so the kit's subcircuits compute them
* from w and ng. The npn13G2 carries its own junction capacitances.

* ----------------------------------------------------------------------------
* latch, 0.5 mA tail
* ----------------------------------------------------------------------------
.subckt div2_latch dp dn ckp ckn qp qn bias vcc vss

* The swing is the tail current, five times a reference voltage over rppd, into
* rppd loads. It is kept at 0.22 V because the hold pair sees the whole
* single-ended swing as forward base-collector bias.
* loads
XRLP   vcc   qp    vss  rppd w=1e-6 l=1.47e-6 b=0 m=1      $ 440 ohm
XRLN   vcc   qn    vss  rppd w=1e-6 l=1.47e-6 b=0 m=1

* data, hold and clock pairs
XQD1   qn    dp    sense vss  npn13G2 Nx=1                 $ 0.5 mA, near 250 GHz fT at Nx=1
XQD2   qp    dn    sense vss  npn13G2 Nx=1
XQH1   qn    qp    hold  vss  npn13G2 Nx=1
XQH2   qp    qn    hold  vss  npn13G2 Nx=1
XQC1   sense ckp   tail  vss  npn13G2 Nx=1
XQC2   hold  ckn   tail  vss  npn13G2 Nx=1

* NMOS tail, which leaves the two HBT levels the headroom that a third
* base-emitter drop would take at the fast corner
XMT    tail  bias  vss   vss  sg13_hv_nmos w=80e-6 l=1e-6 ng=40 m=1 $ 40 fingers of the reference's 2 um

* wire loads
XWQP   qp    vss   cparasitic c=3f
XWQN   qn    vss   cparasitic c=3f
XWT    tail  vss   cparasitic c=1f
.ends div2_latch

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
.subckt div2 clkp clkn outp outn ibias vcc vss

* bias reference
XMR    ibias ibias vss   vss  sg13_hv_nmos w=16e-6 l=1e-6 ng=8 m=1 $ 12.5 uA a finger
XCB    ibias vss   cap_cmim w=14e-6 l=14e-6 m=1            $ 290 fF

* The clock common mode is a replica of the data level, vcc less a fixed drop
* of the reference current in rppd and less one base-emitter drop. It tracks
* the sense node, so the clock pair stays out of saturation at every corner.
* The drop is only 0.13 V because the tail sits two base-emitter drops below
* vrep, and the NMOS tail needs 0.715 V to stay 0.1 V above its knee.
XRR    vcc   vrep  vss  rppd w=0.5e-6 l=20.75e-6 b=0 m=1   $ 10.7k, 0.13 V at 12.5 uA
XMS    vrep  ibias vss   vss  sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1
XQV    vcc   vrep  vclk  vss  npn13G2 Nx=1
XMF    vclk  ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1
XCD    vclk  vss   cap_cmim w=14e-6 l=14e-6 m=1            $ 290 fF

* clock coupling and bias
XCCP   clkp  ckp   cap_cmim w=6.3e-6 l=6.3e-6 m=1          $ 60 fF, six times the base load
XCCN   clkn  ckn   cap_cmim w=6.3e-6 l=6.3e-6 m=1
XRCP   vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, 130 MHz corner with the coupling
XRCN   vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1

* master on clkp, slave on clkn
XMASTER  sn  sp  ckp  ckn  outp outn  ibias  vcc  vss  div2_latch
XSLAVE   outp outn ckn ckp  sp   sn    ibias  vcc  vss  div2_latch

* wire loads
XWCKP  ckp   vss   cparasitic c=2f
XWCKN  ckn   vss   cparasitic c=2f
XWOP   outp  vss   cparasitic c=3f
XWON   outn  vss   cparasitic c=3f
.ends div2
