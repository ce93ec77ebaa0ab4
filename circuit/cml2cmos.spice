* ----------------------------------------------------------------------------
* cml2cmos.spice  CML to 1.2 V CMOS clock converter
* ----------------------------------------------------------------------------
* The MOS junction areas (as, ad, ps, pd) are left at 0, so the kit's
* subcircuits compute them from w and ng. ibias only feeds its own diode
* reference, because the converter runs from vdd and needs no bias current.
.subckt cml2cmos inp inn out ibias vcc vdd vss

* bias reference
XQR    ibias ibias vss   vss  npn13G2 Nx=1                 $ Nx=1 is enough for 100 uA

* The CML common mode sits near vcc - 0.3 V, so both inputs are AC-coupled to
* keep every sg13_lv device within 1.32 V.
XCCP   inp   ap    cap_cmim w=11.5e-6 l=11.5e-6 m=1        $ 200 fF, keeps 98% of the div2 swing on the larger gates
XCCN   inn   an    cap_cmim w=11.5e-6 l=11.5e-6 m=1        $ as XCCP, for an equal load on both div2 outputs

* self-biased first inverters
* The first stage sets the edge noise, because its input slews at only about
* 2.7 V/ns. Its gate area is four times the minimum to lower its flicker.
* The feedback resistor is kept at 20k for its thermal noise at the trip
* point, and with the coupling it settles with a 4 ns time constant.
XMP1   bp    ap    vdd   vdd  sg13_lv_pmos w=6e-6 l=0.13e-6 ng=2 m=1   $ 2.5:1 puts the trip point near vdd/2
XMN1   bp    ap    vss   vss  sg13_lv_nmos w=2.4e-6 l=0.13e-6 ng=1 m=1 $ four times the minimum area, for flicker
XRF1   bp    ap    vss   rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ 20k, 40 MHz corner with the coupling
XMP2   bn    an    vdd   vdd  sg13_lv_pmos w=6e-6 l=0.13e-6 ng=2 m=1   $ matches XMP1 for an equal load on inn
XMN2   bn    an    vss   vss  sg13_lv_nmos w=2.4e-6 l=0.13e-6 ng=1 m=1 $ matches XMN1
XRF2   bn    an    vss   rppd w=0.5e-6 l=38.76e-6 b=0 m=1   $ matches XRF1

* second inverters, the one on bn is a dummy load
XMP3   midp  bp    vdd   vdd  sg13_lv_pmos w=6e-6 l=0.13e-6 ng=2 m=1   $ as the first stage, for its trip point and flicker
XMN3   midp  bp    vss   vss  sg13_lv_nmos w=2.4e-6 l=0.13e-6 ng=1 m=1 $ as XMN1
XMP4   midn  bn    vdd   vdd  sg13_lv_pmos w=6e-6 l=0.13e-6 ng=2 m=1   $ the same load on bn as XMP3 puts on bp
XMN4   midn  bn    vss   vss  sg13_lv_nmos w=2.4e-6 l=0.13e-6 ng=1 m=1 $ matches XMN3

* output driver
XMP5   out   midp  vdd   vdd  sg13_lv_pmos w=6e-6 l=0.13e-6 ng=4 m=1   $ 21 V/ns into the divider and its route at slow
XMN5   out   midp  vss   vss  sg13_lv_nmos w=2.4e-6 l=0.13e-6 ng=2 m=1 $ 2.5:1 against XMP5, for equal edges

* wire loads
XWAP   ap    vss   cparasitic c=2f
XWAN   an    vss   cparasitic c=2f
XWCN   midn  vss   cparasitic c=2f
XWO    out   vss   cparasitic c=4f
.ends cml2cmos
