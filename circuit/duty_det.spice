* ----------------------------------------------------------------------------
* duty_det.spice  chopped duty-cycle detector, decision at 1.2 V
* ----------------------------------------------------------------------------
* The MOS subcircuits of the kit compute junction areas (as, ad, ps, pd) from
* w, l and ng when they are left at 0, so every device carries its own.
.subckt duty_det inp inn chop clk dout vcc vdd vss

* ============================================================================
* Chop level shifter
* ============================================================================
XCI1   chopb chop  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCI2   chopb chop  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCL1   crossg    chop      vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 m=1  $ 1.2 V gate drive must beat XCL3
XCL2   straightg chopb     vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 m=1
XCL3   crossg    straightg vcc vcc sg13_hv_pmos w=0.5u l=1u    ng=1 m=1  $ weak cross-coupled load
XCL4   straightg crossg    vcc vcc sg13_hv_pmos w=0.5u l=1u    ng=1 m=1

* ============================================================================
* Input chopper
* ============================================================================
* PMOS switches with their gates at 0 V see 2 V of drive at the 2.2 V common
* mode. The chopper comes ahead of everything else, so offsets after it cancel.
XSA1   ap    straightg inp vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1  $ 1 kohm against the 6 kohm averager
XSA2   an    straightg inn vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSB1   an    crossg    inp vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSB2   ap    crossg    inn vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* ============================================================================
* Averager
* ============================================================================
* The averager takes the chopped buffer output itself. Being linear, it reads
* zero at 50% duty, where the two half-cycles of the output are mirror images,
* and no DC flows in it, so its resistors add no offset. Two poles near 1.2 ns
* keep 6.4 GHz ripple near 0.1 mV and settle a full-scale step to 1 mV in
* 15 ns. The second pole counts 35 fF of comparator input.
XRA1   ap    avp1  vss   rppd w=0.5e-6 l=11.3e-6 b=0 m=1   $ 6 kohm
XRA2   an    avn1  vss   rppd w=0.5e-6 l=11.3e-6 b=0 m=1
XCA1   avp1  vss   cap_cmim w=11.5e-6 l=11.5e-6 m=1          $ 0.2 pF
XCA2   avn1  vss   cap_cmim w=11.5e-6 l=11.5e-6 m=1
XRA3   avp1  avp   vss   rppd w=0.5e-6 l=22.8e-6 b=0 m=1   $ 12 kohm
XRA4   avn1  avn   vss   rppd w=0.5e-6 l=22.8e-6 b=0 m=1
XCA3   avp   vss   cap_cmim w=6.6e-6 l=6.6e-6 m=1            $ 65 fF
XCA4   avn   vss   cap_cmim w=6.6e-6 l=6.6e-6 m=1

* ============================================================================
* Comparator gain
* ============================================================================
* Three resistor-loaded pairs at 20 uA with gains of 8, 7 and 7. The later
* drops are 0.35 V, so a stage driven hard by the one before it keeps its
* base-collector junction below 0.4 V.
XQ1A   g1n   avp   g1e   vss  npn13G2 Nx=1
XQ1B   g1p   avn   g1e   vss  npn13G2 Nx=1
XR1A   vcc   g1p   vss   rppd w=0.5e-6 l=38e-6 b=0 m=1     $ 20 kohm
XR1B   vcc   g1n   vss   rppd w=0.5e-6 l=38e-6 b=0 m=1
XR1T   g1e   vss   vss   rppd w=0.5e-6 l=150e-6 b=0 m=1    $ 78 kohm
XQ2A   g2n   g1p   g2e   vss  npn13G2 Nx=1
XQ2B   g2p   g1n   g2e   vss  npn13G2 Nx=1
XR2A   vcc   g2p   vss   rppd w=0.5e-6 l=33e-6 b=0 m=1     $ 17 kohm
XR2B   vcc   g2n   vss   rppd w=0.5e-6 l=33e-6 b=0 m=1
XR2T   g2e   vss   vss   rppd w=0.5e-6 l=140e-6 b=0 m=1
XQ3A   g3n   g2p   g3e   vss  npn13G2 Nx=1
XQ3B   g3p   g2n   g3e   vss  npn13G2 Nx=1
XR3A   vcc   g3p   vss   rppd w=0.5e-6 l=33e-6 b=0 m=1
XR3B   vcc   g3n   vss   rppd w=0.5e-6 l=33e-6 b=0 m=1
XR3T   g3e   vss   vss   rppd w=0.5e-6 l=140e-6 b=0 m=1

* ============================================================================
* Output chopper
* ============================================================================
XSC1   sp    straightg g3p vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XSC2   sn    straightg g3n vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XSD1   sn    crossg    g3p vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XSD2   sp    crossg    g3n vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1

* ============================================================================
* Level shift to 1.2 V
* ============================================================================
* Followers drop the pair below the PMOS mirror, which needs 1.1 V of its own.
* The mirrored current into 40 kohm can't lift level above 0.9 V, so the
* sg13_lv inverter that reads it stays within its rating.
XQFP   vcc   sp    fp    vss  npn13G2 Nx=1
XQFN   vcc   sn    fn    vss  npn13G2 Nx=1
XRFP   fp    vss   vss   rppd w=0.5e-6 l=280e-6 b=0 m=1    $ 150 kohm, 10 uA
XRFN   fn    vss   vss   rppd w=0.5e-6 l=280e-6 b=0 m=1
XQ4A   mir   fp    g4e   vss  npn13G2 Nx=1
XQ4B   dummy fn    g4e   vss  npn13G2 Nx=1
XR4T   g4e   vss   vss   rppd w=0.5e-6 l=70e-6 b=0 m=1     $ 37 kohm, 20 uA
XM4A   mir   mir   vcc   vcc  sg13_hv_pmos w=16u l=1u ng=2 m=1  $ wide for a 1 V drop
XM4B   level mir   vcc   vcc  sg13_hv_pmos w=16u l=1u ng=2 m=1
XM4C   dummy dummy vcc   vcc  sg13_hv_pmos w=16u l=1u ng=2 m=1  $ keeps XQ4B under 1.6 V
XR4L   level vss   vss   rppd w=0.5e-6 l=76e-6 b=0 m=1     $ 40 kohm

* ============================================================================
* Decision flip-flop
* ============================================================================
XB1P   levelb level vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XB1N   levelb level vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XB2P   data  levelb vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XB2N   data  levelb vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* true single-phase flip-flop, rising edge of clk
XF1    f1    data  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XF2    fx    clk   f1    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XF3    fx    data  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XF4    fy    clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XF5    fy    fx    f2    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XF6    f2    clk   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XF7    qb    fy    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XF8    qb    clk   f3    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XF9    f3    fy    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XFOP   dout  qb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XFON   dout  qb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* ============================================================================
* Wire loads
* ============================================================================
XWA    ap    vss   cparasitic c=5f
XWB    an    vss   cparasitic c=5f
XWD    dout  vss   cparasitic c=10f
.ends duty_det
