==========================================
Azote-Quad I/Q divider layout
==========================================

1 Floorplan
===========

The drawn block is div2_iq, the CML master-slave divide-by-two that gives the 6.4 GHz I and Q
clocks. The I latch (XMASTER, outputs ip and in) is placed above the horizontal axis and the Q
latch (XSLAVE, outputs qp and qn) is its mirror image below it, so each device of one latch has
its partner at the same x in the other. The clock, coupling and bias parts stand to the right of
the two latches. doc/div2_iq_layout.png shows the GDS that `make layout` draws.

Each latch is built in rows of eight devices at a 6.7 um pitch, at which the pSD rings of the
npn13G2 cells touch and merge. Counted outwards from the axis, a latch contains the clock pair, a
channel for sense, hold and the two data inputs, the data pair, a channel for the two outputs,
the hold pair, the eight rppd loads and the four 28-finger tail transistors. Every split pair is
interdigitated in the order ABBAABBA, so both halves have the same centroid. The emitters of each
row are joined by a 1 um Metal2 bar.

Each load is placed directly over a hold transistor whose collector carries the same output. A
short Metal4 link takes that collector and load down across the hold transistor to the output
channel, so each output needs a single channel track in its own latch. The two tracks of the
output channel, and those of the data inputs, change places at the middle of the row through a
Metal2 crossover. Both nets of a pair therefore have the same neighbours, the same number of
crossings and the same total stub length, and every stub runs to its own track.

The clock runs on two Metal3 tracks along the axis, ckp above and ckn below, 2.8 um apart. The A
devices of a clock pair reach the track next to them and the B devices cross the axis to the
other, so each clock net has four short and four long stubs. Both tracks turn up to the feed lines
at y = 2.92 um and -2.92 um just past the clock pairs.

The four outputs cross between the latches on Metal4 spines of equal height, one in each of four
gaps between columns (in, qp, ip and qn from left to right). The hold node drops to its track at
two places and the tail is fed at two places, one beside A columns and one beside B columns in
each case, so both outputs of a latch see these nodes alike. The four coupling capacitors of each
clock stand 0.65 um apart, so their bottom plates merge into one Metal5 plate, and their top
plates are joined by TopMetal1 straps. The clock bias resistors stand beyond the capacitors and
take the clock from that plate, so the feed from the latches ends at the capacitors.

2 Devices
=========

Every device of circuit/div2_iq.spice is drawn as its own instance, with the schematic's size and
count. The table gives the source of each kind.

=================  =====  ==============================================================
Device             Count  Drawn from
=================  =====  ==============================================================
npn13G2, Nx=1      52     the kit's cell in sg13g2_pr.gds, read with gds readonly
rppd               28     KLayout PCell through $PYTHON_EXE, with EXTBlock, b=0
cap_cmim           16     KLayout PCell, top plate on TopMetal1
sg13_hv_nmos       20     Magic's sg13_hv_nmos generator, 2 um fingers, L = 1 um
=================  =====  ==============================================================

`make layout` runs layout/devices.py and layout/div2_iq.tcl (Magic in batch) and writes
build/layout/div2_iq.gds. circuit/div2_iq.spice carries no estimated wire loads, because the drawn
wires replace them, so LVS compares against it directly. The routes from the four outputs to the
next blocks are outside the cell and are loaded with 3 fF each where div2_iq is placed
(circuit/pll.spice and every testbench of the divider). `make build` then has signoff extract
the GDS with Magic (capacitance only) and writes
build/layout/div2_iq.pex.spice with layout/merge_fingers.py, which merges the 2 um fingers that
Magic extracts one by one into one instance for each tail and mirror (244 fingers become 5
devices). That netlist is the one that signoff/div2_iq.toml simulates, and signoff/azote.toml
gives it to every bench of the loop in place of the schematic. The kit's mismatch models draw one
length and width spread for each instance, whatever its finger count, so a merged tail gets one
draw where the schematic's four tail instances get four and Magic's fingers one each. That part
of the tail mismatch is therefore about twice the schematic's. The threshold and mobility spreads
scale with the summed gate area and are the same in both netlists. Unmerged, an iqdiv sample
took 63 s of CPU against 25 s merged (typical corner, 2 samples, four other simulations running,
runs build/lead/iqx_typ and build/lead/iqm_typ, extracted layout).
`make layout-snapshot` redraws doc/div2_iq_layout.png from the GDS with layout/snapshot.py.

3 Sign-off results
==================

The table gives the results of `signoff run signoff/div2_iq.toml --only drc,lvs,pex` on the
drawn GDS. The figures come from signoff's Magic extraction of the layout, capacitance only.

======================  =====================================================
Check                   Result
======================  =====================================================
DRC, kit KLayout deck   no violation (antenna and density rules not run)
LVS                     116 devices and 9 ports match
Area                    18,406 um2 (187.1 um x 98.4 um)
Wiring capacitance      561.7 fF in all
======================  =====================================================

The table gives the wiring capacitance of the signal nets in the same extraction, summed over
every capacitor on the net by layout/net_caps.py. The schematic's estimates were 3 fF on each
clock net and 5 fF on each output (3 fF at the top level and 2 fF in the latch).

================  ==================  ====================================
Net               Wiring              Note
================  ==================  ====================================
ckp, ckn          15.41, 15.42 fF     1.9 fF between the two
ip, in, qp, qn    21.42 to 21.56 fF   4.0 fF between the halves of a pair
sense             14.94 fF            equal in both latches
hold              15.59, 15.60 fF     I and Q latch
tail              52.48, 52.57 fF     I and Q latch
clkp, clkn        3.91 fF each        top plates of the coupling caps
================  ==================  ====================================

The four outputs agree within 0.65% and the two clock nets within 0.1%. The loads are still four
to five times the schematic's estimates. About 8.7 fF of each clock net is capacitance to the
substrate, which includes the bottom plate of its coupling capacitors, and 1.8 fF lies between
the two plates outside the capacitors.

The quadrature row on the extracted divider is given in the next table, worst of 10 mismatch
samples at each corner (`signoff run signoff/div2_iq.toml` in the CI run named in README, iqdiv
bench at the smallest and largest tank swing, 0.756 and 1.032 Vpp). signoff/azote.toml's own iqdiv
bench simulates the same extracted netlist and gave the same figures. The schematic's figures are
from the iqdiv bench of the earlier CI run on commit f918f90, at tank swings of 0.775 and
1.077 Vpp. The loads, the next divider and the bias block are schematics in both. The samples of
the two netlists draw different mismatch, because the devices differ in number and order.

======  ============  ==========  =====
Corner  Extracted     Schematic   Limit
======  ============  ==========  =====
typ     0.79 deg      0.69 deg    2 deg
slow    1.86 deg      0.90 deg    2 deg
fast    0.76 deg      0.48 deg    2 deg
======  ============  ==========  =====

The slow corner loses most, with a margin of 6.8%. Without mismatch the extracted divider gives
0.03, 0.09 and 0.07 degrees (row quadrature_nominal, same run), so nearly all of the slow
figure comes from mismatch, which the finger merge draws once for each merged tail.
