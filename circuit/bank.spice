* ----------------------------------------------------------------------------
* bank.spice  5-bit switched cap_cmim band bank
* ----------------------------------------------------------------------------
* The MOS subcircuits of the kit compute junction areas (as, ad, ps, pd) from
* w, l and ng when they are left at 0, so every device carries its own.
.subckt bank tankp tankn band0 band1 band2 band3 band4 vdd vss

* Each bit is a cap_cmim on either tank node with an sg13_lv switch between
* their lower plates. A high band bit turns the switch off and so removes
* capacitance, which makes the frequency rise with the code. An off switch has
* its plates held at 0.75 vdd by an rppd divider from the bit's own buffer, so
* that a plate at 0.9 V plus 0.3 V of swing stays within 1.32 V of the gate
* and the substrate. An on switch has its plates pulled to 0 V.
*
* Bit k has 19.4 fF x 2^k plus 4.4 fF on either side. The extra 4.4 fF makes
* up for the plate parasitics (bias resistors, switch periphery) that every bit
* carries whatever its size, so the steps stay binary.
*
* The unit and the fixed capacitor are sized so that each end of the range
* keeps at least 2% beyond the reference range at every corner, because the
* tank wiring is an estimate until the tank is drawn. The switches keep their
* widths, so most of the added cap_cmim widens the range.

* ============================================================================
* Bit 0, 1 x the unit
* ============================================================================
XMI0P  gate0   band0   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 m=1   $ gate inverter
XMI0N  gate0   band0   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMB0P  bias0   gate0   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 m=1   $ plate bias buffer
XMB0N  bias0   gate0   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCP0   tankp   plate0p cap_cmim w=4.17u l=3.7u m=1                           $ 24 fF, 11.7 fF removed a step
XCN0   tankn   plate0n cap_cmim w=4.17u l=3.7u m=1
XMS0   plate0p gate0   plate0n vss  sg13_lv_nmos w=24u l=0.13u ng=12 m=1 rfmode=1  $ 14 ohm a side, Q about 37 when on
XRU0P  bias0   plate0p vss  rppd w=0.5e-6 l=50e-6  b=0 m=1                  $ 26k and 78k, 20k seen from the plate
XRD0P  plate0p vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1
XRU0N  bias0   plate0n vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD0N  plate0n vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1

* ============================================================================
* Bit 1, 2 x the unit
* ============================================================================
XMI1P  gate1   band1   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMI1N  gate1   band1   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMB1P  bias1   gate1   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMB1N  bias1   gate1   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCP1   tankp   plate1p cap_cmim w=7.60u l=3.7u m=1
XCN1   tankn   plate1n cap_cmim w=7.60u l=3.7u m=1
XMS1   plate1p gate1   plate1n vss  sg13_lv_nmos w=48u l=0.13u ng=24 m=1 rfmode=1
XRU1P  bias1   plate1p vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD1P  plate1p vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1
XRU1N  bias1   plate1n vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD1N  plate1n vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1

* ============================================================================
* Bit 2, 4 x the unit
* ============================================================================
XMI2P  gate2   band2   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMI2N  gate2   band2   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMB2P  bias2   gate2   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMB2N  bias2   gate2   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCP2   tankp   plate2p cap_cmim w=14.48u l=3.7u m=1
XCN2   tankn   plate2n cap_cmim w=14.48u l=3.7u m=1
XMS2   plate2p gate2   plate2n vss  sg13_lv_nmos w=96u l=0.13u ng=48 m=1 rfmode=1
XRU2P  bias2   plate2p vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD2P  plate2p vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1
XRU2N  bias2   plate2n vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD2N  plate2n vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1

* ============================================================================
* Bit 3, 8 x the unit
* ============================================================================
XMI3P  gate3   band3   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMI3N  gate3   band3   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMB3P  bias3   gate3   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMB3N  bias3   gate3   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCP3   tankp   plate3p cap_cmim w=28.23u l=3.7u m=1
XCN3   tankn   plate3n cap_cmim w=28.23u l=3.7u m=1
XMS3   plate3p gate3   plate3n vss  sg13_lv_nmos w=192u l=0.13u ng=96 m=1 rfmode=1
XRU3P  bias3   plate3p vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD3P  plate3p vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1
XRU3N  bias3   plate3n vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD3N  plate3n vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1

* ============================================================================
* Bit 4, 16 x the unit
* ============================================================================
XMI4P  gate4   band4   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMI4N  gate4   band4   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMB4P  bias4   gate4   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMB4N  bias4   gate4   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCP4   tankp   plate4p cap_cmim w=55.72u l=3.7u m=1
XCN4   tankn   plate4n cap_cmim w=55.72u l=3.7u m=1
XMS4   plate4p gate4   plate4n vss  sg13_lv_nmos w=384u l=0.13u ng=192 m=1 rfmode=1
XRU4P  bias4   plate4p vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD4P  plate4p vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1
XRU4N  bias4   plate4n vss  rppd w=0.5e-6 l=50e-6  b=0 m=1
XRD4N  plate4n vss     vss  rppd w=0.5e-6 l=150e-6 b=0 m=1

* ============================================================================
* Fixed part and wire loads
* ============================================================================
XCF    tankp   tankn   cap_cmim w=11.46u l=11.46u m=1               $ 199 fF, holds band 0 at fast where the wider bank left it
XWP    tankp   vss     cparasitic c=20f                             $ across the oscillator, doubled
XWN    tankn   vss     cparasitic c=20f
.ends bank
