* ----------------------------------------------------------------------------
* lpf.spice  second-order loop filter with fast setting
* ----------------------------------------------------------------------------
* C2 is drawn smaller than the 0.8 pF of the loop design because the other
* blocks already put about 0.5 pF on vctrl at 10 MHz and 0.6 V (vtune released
* 0.22 pF, oscillator varactors 0.20 pF, pump 0.08 pF).
* R1 is rppd like the resistor that sets iconst, so Icp x R1 holds across the
* resistor corner.
* R1 = 22 kOhm and C1 = 24 pF, so R1 C1 = 528 ns. With fast high the switch
* shorts the half of R1 on the C1 side, R1 falls to 0.50 to 0.51 of its value
* and R1 C1 to 264 to 270 ns. With the pump at four times its current the
* damping holds and the loop's time constants halve.
.subckt lpf vctrl fast vdd vss

* ---- zero ------------------------------------------------------------------
XR1A   vctrl nm    vss   rppd w=2e-6 l=89.2e-6 b=0 m=1  $ R1 = 2 x 11 kOhm
XR1B   nm    nz    vss   rppd w=2e-6 l=89.2e-6 b=0 m=1
XC1A   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1     $ C1 = 4 x 6 pF = 24 pF
XC1B   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1
XC1C   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1
XC1D   nz    vss   cap_cmim w=63.2e-6 l=63.2e-6 m=1

* ---- ripple pole -----------------------------------------------------------
XC2    vctrl vss   cap_cmim w=10.7e-6 l=10.7e-6 m=1     $ 0.17 pF drawn, 0.8 pF with the net's own load, the pump's 0.24 pF included

* ---- fast setting ----------------------------------------------------------
* A transmission gate, because nm and nz sit anywhere in 0.3 to 0.9 V. Its
* leakage into C1 must be made up by the pump every cycle, so the PMOS is only
* as wide as R1's ratio needs. It leaks 2.9 nA at slow and 0.3 V, 0.07 ps of
* static error at the lowest pump current.
XSI1   fastb fast  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  $ logic inverter
XSI2   fastb fast  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XSN    nz    fast  nm    vss  sg13_lv_nmos w=24u   l=0.13u ng=6 m=1  $ carries the low end of the window
XSP    nz    fastb nm    vdd  sg13_lv_pmos w=24u   l=0.13u ng=6 m=1  $ 48 um leaked 5.8 nA at slow

* ---- wire loads ------------------------------------------------------------
XWZ    nz    vss   cparasitic c=20f   $ across the capacitor array
XWM    nm    vss   cparasitic c=5f    $ between the resistor halves

.ends lpf
