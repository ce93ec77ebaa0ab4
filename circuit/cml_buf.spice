* ----------------------------------------------------------------------------
* cml_buf.spice  CML output buffer with offset-current duty trim
* ----------------------------------------------------------------------------
* The MOS subcircuits of the kit compute junction areas (as, ad, ps, pd) from
* w, l and ng when they are left at 0, so every device carries its own.
.subckt cml_buf inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias
+ vcc vdd vss

* ============================================================================
* Input stage
* ============================================================================
* The trim offsets this stage, ahead of the limiting output pair, so the
* output switches with the trimmed duty.
* The divider drives the input bases up to vcc, so the first stage's whole drop
* (common resistor, load and the largest trim share) is the input pair's forward
* base-collector bias, 0.25 V at most.
XRM    vcc   mtop  vss  rppd w=4e-6 l=0.5e-6  b=0 m=1   $ 50 ohm, lowers the output pair's bases
XRMP   mtop  midp  vss  rppd w=1e-6 l=0.89e-6 b=0 m=1   $ 300 ohm, 0.18 V swing at 0.6 mA
XRMN   mtop  midn  vss  rppd w=1e-6 l=0.89e-6 b=0 m=1

* Four instances a side, so the kit's 10% area spread averages to 5%.
XQA1   midn  inp   mide vss  npn13G2 Nx=1
XQA2   midn  inp   mide vss  npn13G2 Nx=1
XQA3   midn  inp   mide vss  npn13G2 Nx=1
XQA4   midn  inp   mide vss  npn13G2 Nx=1
XQB1   midp  inn   mide vss  npn13G2 Nx=1
XQB2   midp  inn   mide vss  npn13G2 Nx=1
XQB3   midp  inn   mide vss  npn13G2 Nx=1
XQB4   midp  inn   mide vss  npn13G2 Nx=1

* ============================================================================
* Output stage
* ============================================================================
* The loads hang from vcc with no common drop, so the output pair's forward
* base-collector bias is its 0.26 V swing less the 35 mV drop of XRM.
XRP1   vcc   outp  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1   $ 4 x 520 ohm, 130 ohm against 220 fF
XRP2   vcc   outp  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XRP3   vcc   outp  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XRP4   vcc   outp  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XRN1   vcc   outn  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XRN2   vcc   outn  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XRN3   vcc   outn  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XRN4   vcc   outn  vss  rppd w=2e-6 l=3.74e-6 b=0 m=1
XQP1   outn  midp  emit vss  npn13G2 Nx=1               $ 0.5 mA an instance, near peak fT
XQP2   outn  midp  emit vss  npn13G2 Nx=1
XQP3   outn  midp  emit vss  npn13G2 Nx=1
XQP4   outn  midp  emit vss  npn13G2 Nx=1
XQN1   outp  midn  emit vss  npn13G2 Nx=1
XQN2   outp  midn  emit vss  npn13G2 Nx=1
XQN3   outp  midn  emit vss  npn13G2 Nx=1
XQN4   outp  midn  emit vss  npn13G2 Nx=1

* ============================================================================
* Tails and reference
* ============================================================================
XQR    ibias ibias eref vss  npn13G2 Nx=1               $ consumer diode for ibufi or ibufq, about 1.0 V
XRR    eref  vss   vss  rppd w=1e-6 l=7.5e-6  b=0 m=1   $ 2 kohm, 0.2 V of degeneration
XRMC   mide  mtail vss  rppd w=1e-6 l=1.65e-6 b=0 m=1   $ 500 ohm keeps XQM under 1.6 V with the input at vcc
XQM    mtail ibias em   vss  npn13G2 Nx=6               $ 6 x reference
XRME   em    vss   vss  rppd w=2e-6 l=2.4e-6  b=0 m=1   $ 330 ohm
XQT1   emit  ibias et1  vss  npn13G2 Nx=6               $ 20 x reference in four
XQT2   emit  ibias et2  vss  npn13G2 Nx=6
XQT3   emit  ibias et3  vss  npn13G2 Nx=6
XQT4   emit  ibias et4  vss  npn13G2 Nx=6
XRT1   et1   vss   vss  rppd w=2e-6 l=2.82e-6 b=0 m=1   $ 400 ohm
XRT2   et2   vss   vss  rppd w=2e-6 l=2.82e-6 b=0 m=1
XRT3   et3   vss   vss  rppd w=2e-6 l=2.82e-6 b=0 m=1
XRT4   et4   vss   vss  rppd w=2e-6 l=2.82e-6 b=0 m=1

* ============================================================================
* Trim reference
* ============================================================================
* Every code change kicks nref through the sources' gate overlap. At 3.2 uA
* the diode took about 30 ns to recover and the output duty crept by a code
* after each trial, so the reference runs at 25.6 uA.
XQD    dref  ibias ed   vss  npn13G2 Nx=1               $ 25.6 uA, 16 trim units
XRD    ed    vss   vss  rppd w=0.5e-6 l=17.6e-6 b=0 m=1 $ 9.2 kohm
XMD1   dref  dref  vcc  vcc  sg13_hv_pmos w=16u l=2u ng=2 m=1
XMD2   nref  dref  vcc  vcc  sg13_hv_pmos w=16u l=2u ng=2 m=1
XMD3   nref  nref  vss  vss  sg13_lv_nmos w=8u l=4u ng=16 m=1

* ============================================================================
* Trim sources
* ============================================================================
* Bit i sinks 2^i units of 1.6 uA from midn when set and from midp when clear.
* The sign bit is wired the other way, so midn - midp carries (2 code + 1) units
* at a constant total of 63 units.
XMS0   t0    nref  vss  vss  sg13_lv_nmos w=0.5u l=4u ng=1  m=1
XMS1   t1    nref  vss  vss  sg13_lv_nmos w=1u   l=4u ng=2  m=1
XMS2   t2    nref  vss  vss  sg13_lv_nmos w=2u   l=4u ng=4  m=1
XMS3   t3    nref  vss  vss  sg13_lv_nmos w=4u   l=4u ng=8  m=1
XMS4   t4    nref  vss  vss  sg13_lv_nmos w=8u   l=4u ng=16 m=1
XMS5   t5    nref  vss  vss  sg13_lv_nmos w=16u  l=4u ng=32 m=1

* hv switches sized for about 0.8 V of gate drive at their bit current, so the
* sources stay in saturation with the switch sources near 0.4 V
XWN0   midn  trim0  t0  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  m=1
XWP0   midp  trimb0 t0  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1  m=1
XWN1   midn  trim1  t1  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
XWP1   midp  trimb1 t1  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
XWN2   midn  trim2  t2  vss  sg13_hv_nmos w=2u   l=0.45u ng=2  m=1
XWP2   midp  trimb2 t2  vss  sg13_hv_nmos w=2u   l=0.45u ng=2  m=1
XWN3   midn  trim3  t3  vss  sg13_hv_nmos w=4u   l=0.45u ng=4  m=1
XWP3   midp  trimb3 t3  vss  sg13_hv_nmos w=4u   l=0.45u ng=4  m=1
XWN4   midn  trim4  t4  vss  sg13_hv_nmos w=8u   l=0.45u ng=8  m=1
XWP4   midp  trimb4 t4  vss  sg13_hv_nmos w=8u   l=0.45u ng=8  m=1
XWN5   midn  trimb5 t5  vss  sg13_hv_nmos w=16u  l=0.45u ng=16 m=1
XWP5   midp  trim5  t5  vss  sg13_hv_nmos w=16u  l=0.45u ng=16 m=1

* ============================================================================
* Bit inverters
* ============================================================================
XIP0   trimb0 trim0 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIN0   trimb0 trim0 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP1   trimb1 trim1 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIN1   trimb1 trim1 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP2   trimb2 trim2 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIN2   trimb2 trim2 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP3   trimb3 trim3 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIN3   trimb3 trim3 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP4   trimb4 trim4 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIN4   trimb4 trim4 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP5   trimb5 trim5 vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XIN5   trimb5 trim5 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ============================================================================
* Wire loads
* ============================================================================
XWO1   outp  vss   cparasitic c=10f
XWO2   outn  vss   cparasitic c=10f
XWM1   midp  vss   cparasitic c=5f
XWM2   midn  vss   cparasitic c=5f
XWI1   inp   vss   cparasitic c=10f
XWI2   inn   vss   cparasitic c=10f
XWE    emit  vss   cparasitic c=5f
.ends cml_buf
