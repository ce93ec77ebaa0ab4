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
* PMOS switches with their gates at 0 V see 2.4 V of drive at the buffer's
* common mode. The chopper comes ahead of everything else, so offsets after it
* cancel.
XSA1   ap    straightg inp vcc sg13_hv_pmos w=8u l=0.45u ng=2 m=1  $ 250 ohm, the limiter input must not filter the edges
XSA2   an    straightg inn vcc sg13_hv_pmos w=8u l=0.45u ng=2 m=1
XSB1   an    crossg    inp vcc sg13_hv_pmos w=8u l=0.45u ng=2 m=1
XSB2   ap    crossg    inn vcc sg13_hv_pmos w=8u l=0.45u ng=2 m=1

* ============================================================================
* Limiter
* ============================================================================
* The buffer's outputs settle only partly in a 6.4 GHz half-cycle, so their
* mean departs from their crossing duty as the trim moves them. This pair
* squares them up in two stages before they are averaged. It sits behind the
* chopper, so its offset and edge asymmetry cancel with the rest. At the slow
* corner one stage did not switch fully, and its offset then shifted the mean
* by several trim codes each way, so the first stage is split and wide.
XLA1   ln    ap    le    vss  npn13G2 Nx=1               $ 0.3 mA tail, four a side
XLA2   ln    ap    le    vss  npn13G2 Nx=1
XLA3   ln    ap    le    vss  npn13G2 Nx=1
XLA4   ln    ap    le    vss  npn13G2 Nx=1
XLB1   lp    an    le    vss  npn13G2 Nx=1
XLB2   lp    an    le    vss  npn13G2 Nx=1
XLB3   lp    an    le    vss  npn13G2 Nx=1
XLB4   lp    an    le    vss  npn13G2 Nx=1
XRLP   vcc   lp    vss   rppd w=2e-6 l=4.9e-6 b=0 m=1      $ 670 ohm, 0.2 V swing
XRLN   vcc   ln    vss   rppd w=2e-6 l=4.9e-6 b=0 m=1
XRLT   le    vss   vss   rppd w=0.5e-6 l=10e-6 b=0 m=1     $ 5.3 kohm, 0.3 mA from 1.6 V

* Second stage, which the first switches fully at every corner
XLC    mn    lp    me    vss  npn13G2 Nx=1               $ one a side keeps lp and ln light
XLD    mp    ln    me    vss  npn13G2 Nx=1
XRMP   vcc   mp    vss   rppd w=2e-6 l=4.9e-6 b=0 m=1      $ 670 ohm, 0.2 V swing
XRMN   vcc   mn    vss   rppd w=2e-6 l=4.9e-6 b=0 m=1
XRMT   me    vss   vss   rppd w=0.5e-6 l=10e-6 b=0 m=1     $ 5.3 kohm

* ============================================================================
* Averager
* ============================================================================
* Being linear, the averager reads zero at 50% duty, where the two half-cycles
* of the squared signal are mirror images, and no DC flows in it, so its
* resistors add no offset. Two poles near 0.6 ns keep 6.4 GHz ripple under
* 1 mV. The second pole counts 35 fF of comparator input.
XRA1   mp    avp1  vss   rppd w=0.5e-6 l=5.57e-6 b=0 m=1   $ 3 kohm
XRA2   mn    avn1  vss   rppd w=0.5e-6 l=5.57e-6 b=0 m=1
XCA1   avp1  vss   cap_cmim w=11.5e-6 l=11.5e-6 m=1          $ 0.2 pF
XCA2   avn1  vss   cap_cmim w=11.5e-6 l=11.5e-6 m=1
XRA3   avp1  avp   vss   rppd w=0.5e-6 l=11.3e-6 b=0 m=1   $ 6 kohm
XRA4   avn1  avn   vss   rppd w=0.5e-6 l=11.3e-6 b=0 m=1
XCA3   avp   vss   cap_cmim w=6.6e-6 l=6.6e-6 m=1            $ 65 fF
XCA4   avn   vss   cap_cmim w=6.6e-6 l=6.6e-6 m=1

* ============================================================================
* Comparator gain
* ============================================================================
* Three resistor-loaded pairs at 40 uA with gains of 8, 4.6 and 4.6. A stage
* driven hard by the one before it sees its full 0.24 V load drop as forward
* base-collector bias, so the later loads are 6 kohm. The first pair is split
* four ways a side to keep the offset that each search has to walk small.
XQ1A1  g1n   avp   g1e   vss  npn13G2 Nx=1
XQ1A2  g1n   avp   g1e   vss  npn13G2 Nx=1
XQ1A3  g1n   avp   g1e   vss  npn13G2 Nx=1
XQ1A4  g1n   avp   g1e   vss  npn13G2 Nx=1
XQ1B1  g1p   avn   g1e   vss  npn13G2 Nx=1
XQ1B2  g1p   avn   g1e   vss  npn13G2 Nx=1
XQ1B3  g1p   avn   g1e   vss  npn13G2 Nx=1
XQ1B4  g1p   avn   g1e   vss  npn13G2 Nx=1
XR1A   vcc   g1p   vss   rppd w=0.5e-6 l=19.2e-6 b=0 m=1   $ 10 kohm
XR1B   vcc   g1n   vss   rppd w=0.5e-6 l=19.2e-6 b=0 m=1
XR1T   g1e   vss   vss   rppd w=0.5e-6 l=75.6e-6 b=0 m=1   $ 39 kohm
XQ2A   g2n   g1p   g2e   vss  npn13G2 Nx=1
XQ2B   g2p   g1n   g2e   vss  npn13G2 Nx=1
XR2A   vcc   g2p   vss   rppd w=0.5e-6 l=11.4e-6 b=0 m=1   $ 6 kohm
XR2B   vcc   g2n   vss   rppd w=0.5e-6 l=11.4e-6 b=0 m=1
XR2T   g2e   vss   vss   rppd w=0.5e-6 l=69.8e-6 b=0 m=1   $ 36 kohm
XQ3A   g3n   g2p   g3e   vss  npn13G2 Nx=1
XQ3B   g3p   g2n   g3e   vss  npn13G2 Nx=1
XR3A   vcc   g3p   vss   rppd w=0.5e-6 l=11.4e-6 b=0 m=1
XR3B   vcc   g3n   vss   rppd w=0.5e-6 l=11.4e-6 b=0 m=1
XR3T   g3e   vss   vss   rppd w=0.5e-6 l=69.8e-6 b=0 m=1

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
* Followers drop the pair below the PMOS mirror, which needs about 1 V of its
* own. When hot, the followers' small Vbe and the mirror's drop left the pair
* 0.35 V of forward base-collector bias, so the followers run at 40 uA.
* The mirror PMOS are short and narrow, because their gate capacitance on mir
* and drain capacitance on level set how soon dout follows the comparator. The
* mirrored current into 40 kohm keeps level below 1.1 V, under vdd, so the
* sg13_lv inverter that reads it stays within its rating.
XQFP   vcc   sp    fp    vss  npn13G2 Nx=1
XQFN   vcc   sn    fn    vss  npn13G2 Nx=1
XRFP   fp    vss   vss   rppd w=0.5e-6 l=72.7e-6 b=0 m=1   $ 37.5 kohm, 40 uA
XRFN   fn    vss   vss   rppd w=0.5e-6 l=72.7e-6 b=0 m=1
XQ4A   mir   fp    g4e   vss  npn13G2 Nx=1
XQ4B   dummy fn    g4e   vss  npn13G2 Nx=1
XR4T   g4e   vss   vss   rppd w=0.5e-6 l=70e-6 b=0 m=1     $ 37 kohm, 20 uA
XM4A   mir   mir   vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=2 m=1
XM4B   level mir   vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=2 m=1
XM4C   dummy dummy vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=2 m=1  $ keeps XQ4B under 1.6 V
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
XWLP   lp    vss   cparasitic c=3f
XWLN   ln    vss   cparasitic c=3f
XWMP   mp    vss   cparasitic c=5f
XWMN   mn    vss   cparasitic c=5f
XWD    dout  vss   cparasitic c=10f
.ends duty_det
