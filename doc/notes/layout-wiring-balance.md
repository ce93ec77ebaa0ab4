# layout: clock and output wiring, balance and size

The first clean layout carried 38.8 fF of wiring on ckp against 35.1 fF on ckn, and 54.1 to
59.5 fF on the four outputs (`signoff run signoff/div2_iq.toml --only drc,lvs,pex`, extracted
layout, capacitance summed per net by layout/net_caps.py). The schematic estimates 3 fF on each
clock net and 5 fF on each output. An unequal load between ckp and ckn, or between an I output and
its Q partner, moves the I to Q phase directly.

The causes were found one at a time. Two ckp tracks faced one ckn track, the clock tracks sat
0.5 um apart, the vclk track ran under the bottom plates of the ckn coupling capacitors, the dp
and dn tracks ended at different taps, a base stub to the far track was longer than one to the
near track, and the track order of the data channel put qp beside ip in one latch with no in to qn neighbour in the
other. The table gives each attempt in order, all on the same checks and extraction.

| Attempt | ckp | ckn | ip | in | qp | qn | All wiring |
|---|---|---|---|---|---|---|---|
| first clean layout | 38.79 | 35.11 | 56.26 | 56.69 | 59.51 | 54.10 | 686.8 |
| one ckn track between two ckp, track pitches 1.1 and 1.2 um | 28.18 | 24.81 | 45.77 | 46.94 | 47.94 | 45.27 | 655.3 |
| tracks ckp, ckn, ckp, ckn mirrored, data channel order dp, qp, qn, dn and spines 2 um apart | 29.18 | 29.89 | 45.96 | 44.31 | 44.41 | 45.84 | 657.5 |
| vclk off the coupling plates and pair tracks ending together | 29.17 | 29.16 | 46.77 | 45.94 | 45.86 | 46.83 | 661.0 |
| every stub of a pair to the pair's farthest track | 29.84 | 29.83 | 48.13 | 48.49 | 48.43 | 48.17 | 668.6 |
| vss shields beside the end spines | 29.84 | 29.83 | 48.60 | 48.50 | 48.45 | 48.63 | 669.6 |
| channel tracks 2.5 um apart, clock tracks 2.4 um apart | 29.02 | 29.02 | 44.14 | 44.34 | 44.25 | 44.22 | 674.9 |
| each clock pair joined past the clock pairs, one feed line | 26.89 | 26.88 | 44.14 | 44.34 | 44.25 | 44.22 | 672.3 |
| data and hold pairs in two rows of eight, side parts 30 um nearer | 25.22 | 25.23 | 36.13 | 35.91 | 35.79 | 36.24 | 637.0 |

Values are fF. At that point ckp and ckn agreed within 0.01 fF and the four outputs within
0.45 fF, but the totals were five to eight times the estimates.

## Second round, shorter nets

The loads were then reduced in the order below, on the same checks and extraction. Each output
had three channel tracks of about 66 um, a 78 um spine at the left edge that ran on to the top of
the block, and M1 stubs that all ran to the far track of their pair. Each clock net had two 54 um
tracks, and its coupling capacitors shared one Metal5 sheet under one TopMetal1 sheet.

| Attempt | ckp | ckn | ip | in | qp | qn | All wiring |
|---|---|---|---|---|---|---|---|
| start of this round | 25.22 | 25.23 | 36.13 | 35.91 | 35.79 | 36.24 | 637.0 |
| spines over the array and ended at their last track, stubs to their own track in the mid and out channels | 25.88 | 25.89 | 30.06 | 30.33 | 30.12 | 30.32 | 633.8 |
| rows packed towards the axis, one ckp and one ckn track, dp and dn crossed at the middle, spines over the columns | 21.13 | 21.17 | 25.86 | 26.35 | 26.08 | 26.01 | 584.2 |
| spines 2.4 um apart with a vss shield at each end, mid tracks moved towards the data row | 21.14 | 21.18 | 26.52 | 26.65 | 26.59 | 26.65 | 586.2 |
| coupling capacitor plates joined by straps instead of sheets | 18.63 | 18.67 | 26.52 | 26.65 | 26.59 | 26.65 | 582.4 |
| clock tracks 3.4 um apart, 1 um emitter bars, data and hold stubs of a column 1.3 um apart | 18.56 | 18.60 | 25.76 | 25.94 | 25.83 | 25.99 | 579.2 |
| data base stubs to their own track, hold row 0.55 um nearer the data row | 18.56 | 18.60 | 25.13 | 25.33 | 25.20 | 25.37 | 576.5 |
| column pitch 6.7 um, so the npn13G2 pSD rings merge | 18.44 | 18.49 | 24.33 | 24.44 | 24.28 | 24.50 | 570.0 |
| clock rows 0.7 um nearer the axis | 18.41 | 18.46 | 24.23 | 24.35 | 24.19 | 24.40 | 568.9 |
| loads over the hold collectors with Metal4 links, out channel removed, mid tracks crossed | 18.41 | 18.46 | 21.99 | 21.83 | 22.33 | 22.08 | 565.9 |
| tail feed and hold drop moved off the B link of column 5 | 18.41 | 18.46 | 21.79 | 21.84 | 22.12 | 22.10 | 566.1 |
| spines, hold drops and tail feeds in the gaps between columns | 18.47 | 18.50 | 21.32 | 21.38 | 21.45 | 21.44 | 568.7 |
| second tail feed at the left edge, spines reordered, clock B stubs 1.6 um apart | 18.07 | 18.11 | 21.42 | 21.56 | 21.43 | 21.44 | 569.6 |
| coupling capacitors 0.65 um apart, bottom plates merged | 16.53 | 16.54 | 21.42 | 21.56 | 21.43 | 21.44 | 565.2 |
| clock bias resistors beyond the capacitors, fed through the bottom plate, capacitors 10 um nearer | 15.77 | 15.77 | 21.42 | 21.56 | 21.43 | 21.44 | 563.1 |
| side parts 4 um nearer the latches | 15.67 | 15.67 | 21.42 | 21.56 | 21.43 | 21.44 | 562.1 |
| clock tracks 2.8 um apart | 15.41 | 15.42 | 21.42 | 21.56 | 21.43 | 21.44 | 561.7 |

Clock tracks 2.2 um and 1.6 um apart gave 15.45 fF and 15.84 fF on ckp, so 2.8 um was kept. Moving
the dp and dn tracks up to 0.5 um away from the data row's emitter bar raised the outputs by up to
0.05 fF and was not kept.

Three attempts in this round left the outputs out of balance. Spines placed over the columns
(third row) put each spine beside different stubs, and in carried 0.5 fF more than ip.
With the loads on the hold collectors, the single tail feed at x = 11.1 um ran 1.6 um from the
Metal4 link of column 5, which carries ip in the I latch and qp in the Q latch, so ip and qp
gained about 0.3 fF of tail coupling and the outputs spread by 2.3%. Moving that feed and the hold drop
left a 1.5% spread between the I and the Q spines, which had different neighbours. The fix was to
stand every spine in a gap between an A and a B column, to drop the hold node at two gaps and feed
the tail at two places, one beside A columns and one beside B columns, and to choose the spine
order (in, qp, ip, qn from left to right) that gave the smallest spread of the four orders tried.

The outputs now agree within 0.65% and ckp and ckn within 0.1%. The outputs are down from 36 fF to
21.4 to 21.6 fF and the clock nets from 25.2 fF to 15.4 fF, which misses the aims of 20 fF and
15 fF. About 8.7 fF of each clock net is capacitance to the substrate, which includes the bottom
plate of its coupling capacitors, and the four outputs each keep an input track, an output track
and a spine of about 31 um. The loads stay open until the quadrature bench runs on the extracted
netlist.
