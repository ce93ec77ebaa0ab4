==========================================
Azote-Quad integer-N PLL datasheet
==========================================

1 Description
=============

Azote-Quad multiplies a 390.6 to 409.4 MHz reference by 32 in an npn13G2 LC oscillator and
delivers 6.4 GHz I and Q clocks to four half-rate receiver lanes. The loop is a charge-pump PLL
with a precharge-type phase-frequency detector, a current-steering pump whose up and down
currents are balanced by a unity-gain replica amplifier, and a second-order passive filter. A
5-bit capacitor bank places the oscillator in one of 32 bands, and the control voltage tunes it
within the band.

This issue of the datasheet covers the first cut of every analog block at the typical corner. Every
figure below is from a schematic simulation in ngspice with the kit's typical models (tt, 1.2 V,
2.5 V, 27 C), and names the bench that made it.

2 Operating conditions
======================

The table gives the conditions that the design targets.

==================  ===================  ==========================================
Parameter           Value                Note
==================  ===================  ==========================================
vdd                 1.2 V +- 5%          sg13_lv CMOS blocks
vcc                 2.5 V +- 5%          npn13G2 and sg13_hv blocks
Temperature         -40 to 125 C
Reference           390.6 to 409.4 MHz   1.2 V CMOS
Oscillator          12.4992 to 13.1008   32 times the reference
                    GHz
Lane load           150 fF a phase
==================  ===================  ==========================================

3 Loop parameters
=================

The loop is sized from the oscillator gain measured on the transistor oscillator. The table gives
the parameters at the typical corner.

========================  ===================  ================================================
Parameter                 Value                Source
========================  ===================  ================================================
Kvco, band 16, mid window 374 MHz/V            range bench, schematic
Kvco, band 18, 0.3 / 0.6  382 / 383 / 418      vco bench, schematic
/ 0.9 V                   MHz/V
Band step at band 16      77.1 MHz (0.61%)     range bench, schematic
Pump current              6.25 uA x (16 +      pfdcp bench, schematic (148.9 uA at code 8)
                          code)
R1                        22.0 kOhm rppd       lpf
C1                        24.0 pF cap_cmim     lpf
C2                        0.82 pF in all       0.15 pF drawn, 0.37 pF vtune released,
                                               0.19 pF varactors, 0.09 pF pump, wiring
========================  ===================  ================================================

The filter keeps the values of the plan (22 kOhm, 24 pF, 0.8 pF). The measured Kvco is 1.21 times
the 310 MHz/V of the plan, so the pump code that holds Icp x Kvco at its target (150 uA x 310 MHz/V)
is 4 (124.6 uA). The gain calibration of the logic sets it on chip. The typical lock run presets
code 6 (136.8 uA), chosen against an earlier oscillator gain of 342 MHz/V, so it runs at 1.13 times
the target loop gain, inside the 0.70 to 1.48 over which the bandwidth and peaking rows hold.

4 Blocks
========

The table lists every block with its first-cut figures at the typical corner.

===========  ===============================================================  ==============
Block        Figures                                                          Bench
===========  ===============================================================  ==============
vco          12.786 GHz at band 18 and 0.6 V, 0.92 Vpp differential,          vco
             3.41 mA tail, 8.72 mW, Vce at most 1.36 V, start-up margin 2.54
bank         11.51 to 14.08 GHz over 32 bands at the divided output,          range
             adjacent bands overlap by 189% of a step at least
div2_iq      9.90 mW, I and Q 0.254 V peak, quadrature error 0.13 degrees     divchain, iqdiv
div2         2.59 mW each, 0.26 to 0.28 V peak                                divchain
cml2cmos     0.14 mW, rail-to-rail at 1.6 GHz                                 divchain
tspc_div4    57 uW at 1.6 GHz, divides from 0.41 GHz to above 4 GHz          tspc
pfd, cp      static phase error 0.53 ps, no dead zone (0.85 fC least step,    pfdcp
             slope ratio 104%), up and down within 0.76%
vtune        forced levels within 9 mV with the pump fighting at 194 uA,      vtune_tb
             19 nA released leakage at 0.6 V
bias         99.7 uA PTAT outputs, 100.5 uA constant output, 2.48 mW          bias
cml_buf      472 mVpp differential into 150 fF, 27 ps edges, 7.07 mW,         buffer
             trim LSB 0.18% of duty
duty_det     decides 0, 0, 1 on 49%, 50% and 51% duty in both chopper         dutydet
             states, decision point 50.08%
===========  ===============================================================  ==============

5 Not yet covered
=================

The slow and fast corners, the mismatch runs, the phase-domain model, the logic, the layout of the
I/Q divider and the planted faults are not part of this issue. signoff/pending lists each row that
is not met, with its reason.
