* ----------------------------------------------------------------------------
* div2_iq.spice  HBT CML master-slave divide-by-two, I and Q
* ----------------------------------------------------------------------------
* Every device is four or more repeated instances because the kit varies each
* npn13G2 instance's area by 10%. The MOS junction areas are left at 0, so the
* kit's subcircuits compute them from w and ng.

* ----------------------------------------------------------------------------
* latch, 1.4 mA tail
* ----------------------------------------------------------------------------
.subckt div2_iq_latch dp dn ckp ckn qp qn bias vcc vss

* The swing is the tail current, 14 times a reference voltage over rppd, into
* rppd loads, so it holds at every corner. It is kept at 0.24 V because the
* hold pair sees the whole single-ended swing as forward base-collector bias.
* loads
XRLP1  vcc   qp    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1      $ 690 ohm, four in parallel make 172 ohm
XRLP2  vcc   qp    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1
XRLP3  vcc   qp    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1
XRLP4  vcc   qp    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1
XRLN1  vcc   qn    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1
XRLN2  vcc   qn    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1
XRLN3  vcc   qn    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1
XRLN4  vcc   qn    vss  rppd w=1e-6 l=2.42e-6 b=0 m=1

* data pair
XQD1   qn    dp    sense vss  npn13G2 Nx=1                 $ 0.35 mA an instance
XQD2   qn    dp    sense vss  npn13G2 Nx=1
XQD3   qn    dp    sense vss  npn13G2 Nx=1
XQD4   qn    dp    sense vss  npn13G2 Nx=1
XQD5   qp    dn    sense vss  npn13G2 Nx=1
XQD6   qp    dn    sense vss  npn13G2 Nx=1
XQD7   qp    dn    sense vss  npn13G2 Nx=1
XQD8   qp    dn    sense vss  npn13G2 Nx=1

* hold pair, sized as the data pair
XQH1   qn    qp    hold  vss  npn13G2 Nx=1
XQH2   qn    qp    hold  vss  npn13G2 Nx=1
XQH3   qn    qp    hold  vss  npn13G2 Nx=1
XQH4   qn    qp    hold  vss  npn13G2 Nx=1
XQH5   qp    qn    hold  vss  npn13G2 Nx=1
XQH6   qp    qn    hold  vss  npn13G2 Nx=1
XQH7   qp    qn    hold  vss  npn13G2 Nx=1
XQH8   qp    qn    hold  vss  npn13G2 Nx=1

* clock pair, sized as the data pair
XQC1   sense ckp   tail  vss  npn13G2 Nx=1
XQC2   sense ckp   tail  vss  npn13G2 Nx=1
XQC3   sense ckp   tail  vss  npn13G2 Nx=1
XQC4   sense ckp   tail  vss  npn13G2 Nx=1
XQC5   hold  ckn   tail  vss  npn13G2 Nx=1
XQC6   hold  ckn   tail  vss  npn13G2 Nx=1
XQC7   hold  ckn   tail  vss  npn13G2 Nx=1
XQC8   hold  ckn   tail  vss  npn13G2 Nx=1

* An NMOS tail leaves the two HBT levels the headroom that a third
* base-emitter drop would take at the fast corner.
* tail
XMT1   tail  bias  vss   vss  sg13_hv_nmos w=56e-6 l=1e-6 ng=28 m=1 $ 28 fingers of the reference's 2 um
XMT2   tail  bias  vss   vss  sg13_hv_nmos w=56e-6 l=1e-6 ng=28 m=1
XMT3   tail  bias  vss   vss  sg13_hv_nmos w=56e-6 l=1e-6 ng=28 m=1
XMT4   tail  bias  vss   vss  sg13_hv_nmos w=56e-6 l=1e-6 ng=28 m=1
.ends div2_iq_latch

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
.subckt div2_iq clkp clkn ip in qp qn ibias vcc vss

* bias reference
XMR1   ibias ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1 $ 25 uA an instance, 2 um fingers
XMR2   ibias ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1
XMR3   ibias ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1
XMR4   ibias ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1

* bias decoupling
XCB1   ibias vss   cap_cmim w=10e-6 l=10e-6 m=1            $ 150 fF
XCB2   ibias vss   cap_cmim w=10e-6 l=10e-6 m=1
XCB3   ibias vss   cap_cmim w=10e-6 l=10e-6 m=1
XCB4   ibias vss   cap_cmim w=10e-6 l=10e-6 m=1

* The clock common mode is a replica of the data level, vcc less a fixed drop
* of the reference current in rppd and less one base-emitter drop. It tracks
* the sense node, so the clock pair stays out of saturation at every corner.
XRR1   vcc   vrep  vss  rppd w=0.5e-6 l=26e-6 b=0 m=1     $ 13.5k, 3.4k in four, 0.18 V at 50 uA
XRR2   vcc   vrep  vss  rppd w=0.5e-6 l=26e-6 b=0 m=1
XRR3   vcc   vrep  vss  rppd w=0.5e-6 l=26e-6 b=0 m=1
XRR4   vcc   vrep  vss  rppd w=0.5e-6 l=26e-6 b=0 m=1
XMS1   vrep  ibias vss   vss  sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1 $ 12.5 uA an instance
XMS2   vrep  ibias vss   vss  sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1
XMS3   vrep  ibias vss   vss  sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1
XMS4   vrep  ibias vss   vss  sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1
XQV1   vcc   vrep  vclk  vss  npn13G2 Nx=1                 $ Nx=1 is enough for 25 uA
XQV2   vcc   vrep  vclk  vss  npn13G2 Nx=1
XQV3   vcc   vrep  vclk  vss  npn13G2 Nx=1
XQV4   vcc   vrep  vclk  vss  npn13G2 Nx=1
XMF1   vclk  ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1 $ 25 uA an instance
XMF2   vclk  ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1
XMF3   vclk  ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1
XMF4   vclk  ibias vss   vss  sg13_hv_nmos w=4e-6 l=1e-6 ng=2 m=1
XCD1   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1            $ 150 fF
XCD2   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1
XCD3   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1
XCD4   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1

* clock coupling
XCCP1  clkp  ckp   cap_cmim w=7.3e-6 l=7.3e-6 m=1          $ 80 fF, four make 320 fF a side
XCCP2  clkp  ckp   cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCCP3  clkp  ckp   cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCCP4  clkp  ckp   cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCCN1  clkn  ckn   cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCCN2  clkn  ckn   cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCCN3  clkn  ckn   cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCCN4  clkn  ckn   cap_cmim w=7.3e-6 l=7.3e-6 m=1

* clock bias, 100 MHz corner with the coupling
XRCP1  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, four in parallel make 5k
XRCP2  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCP3  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCP4  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN1  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN2  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN3  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN4  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1

* master on clkp, slave on clkn
XMASTER  qn  qp  ckp  ckn  ip  in  ibias  vcc  vss  div2_iq_latch
XSLAVE   ip  in  ckn  ckp  qp  qn  ibias  vcc  vss  div2_iq_latch
.ends div2_iq
