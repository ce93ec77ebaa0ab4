* ----------------------------------------------------------------------------
* div2.spice  HBT CML divide-by-two
* ----------------------------------------------------------------------------
* The kit's npn13G2 carries its own junction capacitances, and the cell has
* no MOS devices whose junction areas would need giving.

* ----------------------------------------------------------------------------
* latch, 0.5 mA tail
* ----------------------------------------------------------------------------
.subckt div2_latch dp dn ckp ckn qp qn bias vcc vss

* loads
XRLP   vcc   qp    vss  rppd w=1e-6 l=4.01e-6 b=0 m=1      $ 1.1k, 0.55 V swing at 0.5 mA
XRLN   vcc   qn    vss  rppd w=1e-6 l=4.01e-6 b=0 m=1

* data, hold and clock pairs
XQD1   qn    dp    sense vss  npn13G2 Nx=1                 $ 0.5 mA, near 250 GHz fT at Nx=1
XQD2   qp    dn    sense vss  npn13G2 Nx=1
XQH1   qn    qp    hold  vss  npn13G2 Nx=1
XQH2   qp    qn    hold  vss  npn13G2 Nx=1
XQC1   sense ckp   tail  vss  npn13G2 Nx=1
XQC2   hold  ckn   tail  vss  npn13G2 Nx=1

* tail
XQT    tail  bias  te    vss  npn13G2 Nx=1                 $ 0.5 mA, 5 x the reference
XRT    te    vss   vss  rppd w=1e-6 l=0.89e-6 b=0 m=1      $ 300 ohm, 150 mV of degeneration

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
XQR    ibias ibias re    vss  npn13G2 Nx=1                 $ diode reference for ibias
XRR    re    vss   vss  rppd w=0.5e-6 l=3.85e-6 b=0 m=1    $ 2.06k, 150 mV plus the density step

* clock common mode at 0.6 vcc
XRD1   vcc   vd1   vss  rppd w=0.5e-6 l=30.98e-6 b=0 m=1   $ 16k, 80k in the string
XRD2   vd1   vclk  vss  rppd w=0.5e-6 l=30.98e-6 b=0 m=1
XRD3   vclk  vd3   vss  rppd w=0.5e-6 l=46.54e-6 b=0 m=1   $ 24k
XRD4   vd3   vss   vss  rppd w=0.5e-6 l=46.54e-6 b=0 m=1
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
