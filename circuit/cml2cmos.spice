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
XCCP   inp   ap    cap_cmim w=8e-6 l=8e-6 m=1              $ 96 fF, ten times the gate load
XCCN   inn   an    cap_cmim w=8e-6 l=8e-6 m=1

* self-biased first inverters, 50k feedback sets a 20 MHz corner
XMP1   bp    ap    vdd   vdd  sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1 $ 2.5:1 puts the trip point near vdd/2
XMN1   bp    ap    vss   vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 m=1
XRF1   bp    ap    vss   rppd w=0.5e-6 l=97.1e-6 b=0 m=1   $ 50k, high against the inverter output
XMP2   bn    an    vdd   vdd  sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1
XMN2   bn    an    vss   vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 m=1
XRF2   bn    an    vss   rppd w=0.5e-6 l=97.1e-6 b=0 m=1

* second inverters, the one on bn is a dummy load
XMP3   midp    bp    vdd   vdd  sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1 $ as the first stage, for the same trip point
XMN3   midp    bp    vss   vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 m=1
XMP4   midn    bn    vdd   vdd  sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1
XMN4   midn    bn    vss   vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 m=1

* output driver, sized for the divider input and its wire
XMP5   out   midp    vdd   vdd  sg13_lv_pmos w=3e-6 l=0.13e-6 ng=2 m=1 $ 20 ps edges into the divider and its route
XMN5   out   midp    vss   vss  sg13_lv_nmos w=1.2e-6 l=0.13e-6 ng=1 m=1

* wire loads
XWAP   ap    vss   cparasitic c=2f
XWAN   an    vss   cparasitic c=2f
XWCN   midn    vss   cparasitic c=2f
XWO    out   vss   cparasitic c=4f
.ends cml2cmos
