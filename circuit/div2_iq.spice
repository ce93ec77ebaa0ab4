* ----------------------------------------------------------------------------
* div2_iq.spice  HBT CML master-slave divide-by-two, I and Q
* ----------------------------------------------------------------------------
* Every device is four or more repeated instances because the kit varies each
* npn13G2 instance's area by 10%. The MOS-free cell has no junction areas to
* give, and the kit's npn13G2 carries its own junction capacitances.

* ----------------------------------------------------------------------------
* latch, 2 mA tail
* ----------------------------------------------------------------------------
.subckt div2_iq_latch dp dn ckp ckn qp qn bias vcc vss

* loads
XRLP1  vcc   qp    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1      $ 1.7k, four in parallel make 425 ohm
XRLP2  vcc   qp    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1
XRLP3  vcc   qp    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1
XRLP4  vcc   qp    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1
XRLN1  vcc   qn    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1
XRLN2  vcc   qn    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1
XRLN3  vcc   qn    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1
XRLN4  vcc   qn    vss  rppd w=1e-6 l=6.34e-6 b=0 m=1

* data pair
XQD1   qn    dp    sense vss  npn13G2 Nx=1                 $ 0.5 mA an instance, near 250 GHz fT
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

* tail
XQT1   tail  bias  te1   vss  npn13G2 Nx=1                 $ 0.5 mA, 20 x the 25 uA reference
XQT2   tail  bias  te2   vss  npn13G2 Nx=1
XQT3   tail  bias  te3   vss  npn13G2 Nx=1
XQT4   tail  bias  te4   vss  npn13G2 Nx=1
XRT1   te1   vss   vss  rppd w=1e-6 l=0.90e-6 b=0 m=1      $ 300 ohm, 150 mV of degeneration
XRT2   te2   vss   vss  rppd w=1e-6 l=0.90e-6 b=0 m=1
XRT3   te3   vss   vss  rppd w=1e-6 l=0.90e-6 b=0 m=1
XRT4   te4   vss   vss  rppd w=1e-6 l=0.90e-6 b=0 m=1

* wire loads
XWQP   qp    vss   cparasitic c=2f
XWQN   qn    vss   cparasitic c=2f
XWS    sense vss   cparasitic c=1f
XWH    hold  vss   cparasitic c=1f
XWT    tail  vss   cparasitic c=2f
.ends div2_iq_latch

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
.subckt div2_iq clkp clkn ip in qp qn ibias vcc vss

* bias reference
XQR1   rc    bias  re1   vss  npn13G2 Nx=1                 $ 25 uA an instance
XQR2   rc    bias  re2   vss  npn13G2 Nx=1
XQR3   rc    bias  re3   vss  npn13G2 Nx=1
XQR4   rc    bias  re4   vss  npn13G2 Nx=1
XRR1   re1   vss   vss  rppd w=0.5e-6 l=18.64e-6 b=0 m=1   $ 9.66k, 150 mV plus the density step
XRR2   re2   vss   vss  rppd w=0.5e-6 l=18.64e-6 b=0 m=1
XRR3   re3   vss   vss  rppd w=0.5e-6 l=18.64e-6 b=0 m=1
XRR4   re4   vss   vss  rppd w=0.5e-6 l=18.64e-6 b=0 m=1

* The reference collector sits two base-emitter drops above its emitter, so
* 3k drops it by 0.3 V to stay under 1.6 V collector-emitter when cold.
XRC1   ibias rc1   vss  rppd w=0.5e-6 l=1.31e-6 b=0 m=1    $ 750 ohm, 3k in four
XRC2   rc1   rc2   vss  rppd w=0.5e-6 l=1.31e-6 b=0 m=1
XRC3   rc2   rc3   vss  rppd w=0.5e-6 l=1.31e-6 b=0 m=1
XRC4   rc3   rc    vss  rppd w=0.5e-6 l=1.31e-6 b=0 m=1

* The reference is base-driven by a follower to keep the tails' 16 uA of base
* current out of ibias, so the ratio does not move with beta. Its collector
* hangs from 20k to keep it under 1.6 V collector-emitter at the highest vcc.
XQB1   fc    ibias bias  vss  npn13G2 Nx=1                 $ Nx=1 is enough for 30 uA
XQB2   fc    ibias bias  vss  npn13G2 Nx=1
XQB3   fc    ibias bias  vss  npn13G2 Nx=1
XQB4   fc    ibias bias  vss  npn13G2 Nx=1
XRF1   vcc   fc1   vss  rppd w=0.5e-6 l=9.58e-6 b=0 m=1    $ 5k, 20k in four
XRF2   fc1   fc2   vss  rppd w=0.5e-6 l=9.58e-6 b=0 m=1
XRF3   fc2   fc3   vss  rppd w=0.5e-6 l=9.58e-6 b=0 m=1
XRF4   fc3   fc    vss  rppd w=0.5e-6 l=9.58e-6 b=0 m=1

* follower load
XRB1   bias  rb1   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, 80k in four
XRB2   rb1   rb2   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRB3   rb2   rb3   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRB4   rb3   vss   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1

* bias decoupling
XCB1   bias  vss   cap_cmim w=10e-6 l=10e-6 m=1            $ 150 fF
XCB2   bias  vss   cap_cmim w=10e-6 l=10e-6 m=1
XCB3   bias  vss   cap_cmim w=10e-6 l=10e-6 m=1
XCB4   bias  vss   cap_cmim w=10e-6 l=10e-6 m=1

* clock common mode, a follower on a 0.91 vcc divider of 88k. The clock
* pair draws up to 15 uA of base current, which a plain divider would turn
* into a common-mode drop of several hundred mV when hot.
XRD1   vcc   vd1   vss  rppd w=0.5e-6 l=3.74e-6 b=0 m=1    $ 2k, 8k in four
XRD2   vd1   vd2   vss  rppd w=0.5e-6 l=3.74e-6 b=0 m=1
XRD3   vd2   vd3   vss  rppd w=0.5e-6 l=3.74e-6 b=0 m=1
XRD4   vd3   vdiv  vss  rppd w=0.5e-6 l=3.74e-6 b=0 m=1
XRD5   vdiv  vd5   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, 80k in four
XRD6   vd5   vd6   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRD7   vd6   vd7   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRD8   vd7   vss   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XQV1   vcc   vdiv  vclk  vss  npn13G2 Nx=1                 $ Nx=1 is enough for 35 uA
XQV2   vcc   vdiv  vclk  vss  npn13G2 Nx=1
XQV3   vcc   vdiv  vclk  vss  npn13G2 Nx=1
XQV4   vcc   vdiv  vclk  vss  npn13G2 Nx=1
XRV1   vclk  rv1   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, 80k in four
XRV2   rv1   rv2   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRV3   rv2   rv3   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRV4   rv3   vss   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XCD1   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1            $ 150 fF
XCD2   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1
XCD3   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1
XCD4   vclk  vss   cap_cmim w=10e-6 l=10e-6 m=1

* clock coupling
XCCP1  clkp  ckp   cap_cmim w=5.75e-6 l=5.75e-6 m=1        $ 50 fF, four make 200 fF a side
XCCP2  clkp  ckp   cap_cmim w=5.75e-6 l=5.75e-6 m=1
XCCP3  clkp  ckp   cap_cmim w=5.75e-6 l=5.75e-6 m=1
XCCP4  clkp  ckp   cap_cmim w=5.75e-6 l=5.75e-6 m=1
XCCN1  clkn  ckn   cap_cmim w=5.75e-6 l=5.75e-6 m=1
XCCN2  clkn  ckn   cap_cmim w=5.75e-6 l=5.75e-6 m=1
XCCN3  clkn  ckn   cap_cmim w=5.75e-6 l=5.75e-6 m=1
XCCN4  clkn  ckn   cap_cmim w=5.75e-6 l=5.75e-6 m=1

* clock bias, 160 MHz corner with the coupling
XRCP1  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, four in parallel make 5k
XRCP2  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCP3  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCP4  vclk  ckp   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN1  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN2  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN3  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1
XRCN4  vclk  ckn   vss  rppd w=0.5e-6 l=38.76e-6 b=0 m=1

* master on clkp, slave on clkn
XMASTER  qn  qp  ckp  ckn  ip  in  bias  vcc  vss  div2_iq_latch
XSLAVE   ip  in  ckn  ckp  qp  qn  bias  vcc  vss  div2_iq_latch

* wire loads
XWCKP  ckp   vss   cparasitic c=3f
XWCKN  ckn   vss   cparasitic c=3f
XWIP   ip    vss   cparasitic c=3f
XWIN   in    vss   cparasitic c=3f
XWQP   qp    vss   cparasitic c=3f
XWQN   qn    vss   cparasitic c=3f
XWB    bias  vss   cparasitic c=4f
.ends div2_iq
