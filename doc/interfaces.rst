==========================================
Azote-Quad block interfaces
==========================================

1 Supplies and levels
=====================

The CMOS blocks run from vdd (1.2 V) and the HBT blocks from vcc (2.5 V), each within 5%, with vss
at 0 V. Control bits from the logic are 1.2 V CMOS levels, high for 1, whatever the domain of the
block that takes them.

The table below gives the signal levels that each block must accept at its inputs and give at its
outputs at every corner.

================  ==========================  ========================================================
Signal            Between                     Level
================  ==========================  ========================================================
tankp, tankn      vco, bank, div2_iq          dc at vcc through the coil centre tap, 0.6 to 1.2 V
                                              peak-to-peak differential
ip, in, qp, qn    div2_iq, div2, cml_buf      CML, common mode vcc - 0.1 V to vcc - 0.5 V, at least
                                              0.25 V peak single-ended
outp, outn        div2, cml2cmos              as ip and in
buffer outputs    cml_buf, duty_det, lanes    CML into 150 fF a phase, common mode near vcc - 0.12 V,
                                              at least 0.4 V peak-to-peak differential
out               cml2cmos, tspc_div4         rail-to-rail 1.2 V CMOS
ref               bench, tspc_div4_driver,    1.2 V CMOS, a 40 ps ramp (0 to 100%) through 50 ohm,
                  lock_det, tspc_div4         390.6 to 409.4 MHz
refd              tspc_div4_driver, pfd       rail-to-rail 1.2 V CMOS, the edge of fb
fb                tspc_div4, pfd              rail-to-rail 1.2 V CMOS
gray0, gray1      tspc_div4, logic            rail-to-rail 1.2 V CMOS, Gray count of the rising edges
                                              of in, one bit changing an edge
vctrl             cp, lpf, vtune, vco         0.3 V to 0.9 V in lock
================  ==========================  ========================================================

2 Bias currents
===============

The bias block sources every bias current from the vcc domain. Each consumer takes its current
into its own ibias port and returns it to vss through its own diode-connected reference, so the
port sits one diode drop or more above vss. The oscillator's tail stays PTAT, because its swing
follows its tail. Every other output adds a PTAT part to a Vbe-over-rppd part, so it scales as
1/rppd and turns into a voltage that holds over the resistor corner when it meets an rppd load.
The table gives the outputs.

=========  =========================  ===============  ==========================
Output     Kind                       Nominal at 27 C  Consumer
=========  =========================  ===============  ==========================
ivco       PTAT                       100 uA           vco
iiq        PTAT plus Vbe over rppd    99 uA            div2_iq
idiv4      PTAT plus Vbe over rppd    99 uA            div2, second stage
idiv8      PTAT plus Vbe over rppd    99 uA            div2, third stage
idummy     PTAT plus Vbe over rppd    99 uA            div2, dummy load on Q
icmos      PTAT plus Vbe over rppd    99 uA            cml2cmos
ibufi      PTAT plus Vbe over rppd    99 uA            cml_buf, I
ibufq      PTAT plus Vbe over rppd    99 uA            cml_buf, Q
icp        PTAT plus Vbe over rppd    100 uA           cp
ivtune     PTAT plus Vbe over rppd    25 uA            vtune, ladder
=========  =========================  ===============  ==========================

The pump current is Icp = icp x (16 + code) / 16. The pump output's PTAT share cancels the
temperature slope of the Vbe part, and its rppd tracks the filter's rppd across the resistor
corner. vtune's ladder runs from ivtune, so its forced levels and window thresholds hold when vdd
moves.

3 Control senses
================

The logic and the circuits use the senses below. The range, pump, buffer and logic benches check
them on the transistors and in the logic's models.

=============  ========  ================================================================
Control        Block     Sense
=============  ========  ================================================================
band[4:0]      bank      binary, band0 the least significant bit; the oscillator
                         frequency rises with the code (band 0 is the lowest band)
icp[3:0]       cp        Icp = 6.25 uA x (16 + code) at 100 uA from icp
fast           cp, lpf   high sets the fast acquisition setting: four times Icp at every
                         code and R1 halved; low leaves the pump and filter as without it
rst            pfd       high holds both samplers in reset, so up and dn stay off
flag           lock_det  1 when the last reference cycle held a difference between the
                         detector's outputs longer than the lock_det width; it changes
                         just after the falling edge of ref and is read on the rising edge
en             vco       high turns the oscillator tail on
en             bias      high turns every bias output on
force          vtune     high drives vctrl to the voltage that sel[2:0] selects
sel[2:0]       vtune     0, 1, 2, 3, 4 select 0.3, 0.45, 0.6, 0.75, 0.9 V
high, low      vtune     high is 1 above 0.9 V, low is 1 below 0.3 V
trim[5:0]      cml_buf   two's complement, -32 to +31; a positive code raises the share of
                         the period in which outp is above outn
chop           duty_det  high swaps the inputs and the decision together, so dout keeps
                         its sense in both chopper states
dout           duty_det  1 when inp is above inn for more than half the period, valid
                         after the first rising edge of clk that comes 10 ns or more
                         after a change of trim or chop, and 20 ns or more after the
                         buffers start
=============  ========  ================================================================

4 Cell ports
============

Every leaf block is one subcircuit in its own file under circuit/, with its ports in the order
below. Ports carry the same names at every level. tspc_div4_driver, the feedback divider's output
driver, is in tspc_div4.spice, and pll.spice places a copy of it on ref ahead of the detector.

================  ================================================================================
Cell              Ports
================  ================================================================================
pfd               ref fb rst up upb dn dnb vdd vss
cp                up upb dn dnb vctrl icp0 icp1 icp2 icp3 fast ibias vcc vdd vss
lpf               vctrl fast vdd vss
vtune             vctrl force sel0 sel1 sel2 high low iref vdd vss
vco               tankp tankn vctrl en ibias vcc vdd vss
bank              tankp tankn band0 band1 band2 band3 band4 vdd vss
div2_iq           clkp clkn ip in qp qn ibias vcc vss
div2              clkp clkn outp outn ibias vcc vss
cml2cmos          inp inn out ibias vcc vdd vss
tspc_div4         in out gray0 gray1 vdd vss
tspc_div4_driver  in out vdd vss
bias              en ivco iiq idiv4 idiv8 idummy icmos ibufi ibufq icp ivtune vcc vdd vss
cml_buf           inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vcc vdd vss
duty_det          inp inn chop clk dout vcc vdd vss
lock_det          up dnb ref flag vdd vss
coil              tankp tankn ct
================  ================================================================================

Where a block leaves a supply port unused, its file says so beside the port list.
