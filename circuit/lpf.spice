* ----------------------------------------------------------------------------
* lpf.spice  second-order loop filter, rppd and cap_cmim
* ----------------------------------------------------------------------------
* C2 is drawn smaller than the 0.8 pF of the loop design because the other
* blocks already put about 0.5 pF on vctrl at 10 MHz and 0.6 V (vtune released
* 0.22 pF, oscillator varactors 0.20 pF, pump 0.08 pF).
* R1 is rppd like the resistor that sets iconst, so Icp x R1 holds across the
* resistor corner.
.subckt lpf vctrl vss

* ---- zero ------------------------------------------------------------------
XR1    vctrl nz    vss   rppd w=2e-6 l=178.5e-6 b=0 m=1 $ R1 = 22 kOhm
XC1A   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1     $ C1 = 4 x 6 pF = 24 pF
XC1B   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1
XC1C   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1
XC1D   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1

* ---- ripple pole -----------------------------------------------------------
XC2    vctrl vss   cap_cmim w=14.4e-6 l=14.4e-6 m=1     $ 0.31 pF drawn, 0.8 pF with the net's own load

* ---- wire loads ------------------------------------------------------------
XWZ    nz    vss   cparasitic c=20f   $ across the capacitor array

.ends lpf
