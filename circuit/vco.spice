* ----------------------------------------------------------------------------
* vco.spice  cross-coupled npn13G2 LC oscillator core
* ----------------------------------------------------------------------------
* The MOS subcircuits of the kit compute junction areas (as, ad, ps, pd) from
* w, l and ng when they are left at 0, so every device carries its own.
* vdd feeds only the enable inverter.
.subckt vco tankp tankn vctrl en ibias vcc vdd vss

* ============================================================================
* Cross-coupled pair
* ============================================================================
* The bases are coupled through cap_cmim and biased 0.38 V below vcc, which
* keeps Vbc below 0.15 V and Vce below 1.5 V in every band.
XQ1    tankp basep tail  vss  npn13G2 Nx=2                         $ 1.7 mA mean, 3.4 mA peak, near peak fT
XQ2    tankn basen tail  vss  npn13G2 Nx=2
XCB1   tankn basep cap_cmim w=13u l=13u m=1                        $ 255 fF, 0.85 of the swing onto 45 fF of base
XCB2   tankp basen cap_cmim w=13u l=13u m=1
XRB1   vbase basep vss  rppd w=0.5e-6 l=10e-6  b=0 m=1             $ 5.2k, far above the tank's 90 ohm a side
XRB2   vbase basen vss  rppd w=0.5e-6 l=10e-6  b=0 m=1

* base bias at 0.85 vcc, 50 uA
XRD1   vcc   vbase vss  rppd w=1e-6   l=27e-6  b=0 m=1             $ 7.0k
XRD2   vbase vss   vss  rppd w=1e-6   l=165e-6 b=0 m=1             $ 43k
XCD1   vbase vss   cap_cmim w=20u l=20u m=1                        $ 600 fF, shunts the base resistor noise

* ============================================================================
* Tail, 36 x ibias
* ============================================================================
XQR    ibias ibias eref  vss  npn13G2 Nx=1                         $ diode reference for the 100 uA input
XRR    eref  vss   vss  rppd w=0.5e-6 l=3.8e-6 b=0 m=1             $ 2.0k, 0.2 V of degeneration
XRF    ibias tbase vss  rppd w=1e-6   l=2e-6   b=0 m=1             $ 540 ohm, low because 14 uA of tail base current flows in it
XCF    tbase vss   cap_cmim w=20u l=20u m=1                        $ 600 fF, 500 MHz filter on the mirror

XQT1   tail  tbase et1   vss  npn13G2 Nx=8                         $ 8 x the reference each, same current density
XQT2   tail  tbase et2   vss  npn13G2 Nx=8
XQT3   tail  tbase et3   vss  npn13G2 Nx=8
XQT4   tail  tbase et4   vss  npn13G2 Nx=8
XQT5   tail  tbase et5   vss  npn13G2 Nx=4                         $ trims the ratio to 36
XRT1   et1   vss   vss  rppd w=4e-6   l=3.8e-6 b=0 m=1             $ 1/8 of XRR
XRT2   et2   vss   vss  rppd w=4e-6   l=3.8e-6 b=0 m=1
XRT3   et3   vss   vss  rppd w=4e-6   l=3.8e-6 b=0 m=1
XRT4   et4   vss   vss  rppd w=4e-6   l=3.8e-6 b=0 m=1
XRT5   et5   vss   vss  rppd w=2e-6   l=3.8e-6 b=0 m=1             $ 1/4 of XRR

* ============================================================================
* Enable
* ============================================================================
* en low shorts the reference, which turns the tail off. The bias divider and
* the varactor ladder keep drawing about 70 uA from vcc.
XMP    enb   en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ logic inverter
XMN    enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMOFF  ibias enb   vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=2 m=1  $ holds the full ibias below 50 mV

* ============================================================================
* Varactor gate bias
* ============================================================================
* Ladder on vcc, 20 uA, six taps 0.2 V apart from a threshold replica. The
* sections turn on one after another across the window, and the replica moves
* every tap with the varactors' own threshold, so the steps stay put over the
* corners. Cold, a section turns on within about 0.3 V, so taps set further
* apart leave ripple in Kvco.
XRL1   vcc   vg6   vss  rppd w=1e-6   l=110.6e-6 b=0 m=1             $ 0.575 V above the top tap
XRL2   vg6   vg5   vss  rppd w=1e-6   l=38.5e-6  b=0 m=1             $ 0.2 V a step
XRL3   vg5   vg4   vss  rppd w=1e-6   l=38.5e-6  b=0 m=1
XRL4   vg4   vg3   vss  rppd w=1e-6   l=38.5e-6  b=0 m=1
XRL5   vg3   vg2   vss  rppd w=1e-6   l=38.5e-6  b=0 m=1
XRL6   vg2   vg1   vss  rppd w=1e-6   l=38.5e-6  b=0 m=1
XMR    vg1   vg1   vss   vss  sg13_hv_nmos w=4u l=1u ng=1 m=1         $ 0.925 V at 20 uA, near threshold
XCL1   vg1   vss   cap_cmim w=10u l=10u m=1                        $ 150 fF tap decoupling
XCL2   vg2   vss   cap_cmim w=10u l=10u m=1
XCL3   vg3   vss   cap_cmim w=10u l=10u m=1
XCL4   vg4   vss   cap_cmim w=10u l=10u m=1
XCL5   vg5   vss   cap_cmim w=10u l=10u m=1
XCL6   vg6   vss   cap_cmim w=10u l=10u m=1

* ============================================================================
* Varactors
* ============================================================================
* Inversion-mode sg13_hv_nmos (rfmode=1), gate to the tank through cap_cmim,
* source and drain on vctrl. A higher vctrl lowers the gate overdrive and
* raises the threshold through the body, so the frequency rises with vctrl.
* The sg13_hv_svaricap is not used because its model stops a transient above
* 50 C.
XCV1P  tankp gv1p  cap_cmim w=7u l=7u m=1  $ 74 fF, 3 x the varactor's top capacitance
XCV2P  tankp gv2p  cap_cmim w=7u l=7u m=1
XCV3P  tankp gv3p  cap_cmim w=7u l=7u m=1
XCV4P  tankp gv4p  cap_cmim w=7u l=7u m=1
XCV5P  tankp gv5p  cap_cmim w=7u l=7u m=1
XCV6P  tankp gv6p  cap_cmim w=7u l=7u m=1
XRV1P  vg1   gv1p  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1  $ 21k, isolates the tap from the tank
XRV2P  vg2   gv2p  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV3P  vg3   gv3p  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV4P  vg4   gv4p  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV5P  vg5   gv5p  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV6P  vg6   gv6p  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XMV1P  vctrl gv1p  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1  $ 9.2 um a section, 46 um for each volt of tap spacing
XMV2P  vctrl gv2p  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV3P  vctrl gv3p  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV4P  vctrl gv4p  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV5P  vctrl gv5p  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV6P  vctrl gv6p  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XCV1N  tankn gv1n  cap_cmim w=7u l=7u m=1
XCV2N  tankn gv2n  cap_cmim w=7u l=7u m=1
XCV3N  tankn gv3n  cap_cmim w=7u l=7u m=1
XCV4N  tankn gv4n  cap_cmim w=7u l=7u m=1
XCV5N  tankn gv5n  cap_cmim w=7u l=7u m=1
XCV6N  tankn gv6n  cap_cmim w=7u l=7u m=1
XRV1N  vg1   gv1n  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV2N  vg2   gv2n  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV3N  vg3   gv3n  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV4N  vg4   gv4n  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV5N  vg5   gv5n  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XRV6N  vg6   gv6n  vss  rppd w=0.5e-6 l=40e-6 b=0 m=1
XMV1N  vctrl gv1n  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV2N  vctrl gv2n  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV3N  vctrl gv3n  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV4N  vctrl gv4n  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV5N  vctrl gv5n  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1
XMV6N  vctrl gv6n  vctrl vss  sg13_hv_nmos w=9.2u l=0.45u ng=15 m=1 rfmode=1

* ============================================================================
* Wire loads
* ============================================================================
XWP    tankp vss   cparasitic c=20f                                $ across the oscillator, doubled
XWN    tankn vss   cparasitic c=20f
XWT    tail  vss   cparasitic c=5f
XWBP   basep vss   cparasitic c=5f
XWBN   basen vss   cparasitic c=5f
XWV    vctrl vss   cparasitic c=10f
XWI    ibias vss   cparasitic c=5f
.ends vco
