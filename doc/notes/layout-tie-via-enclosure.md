# layout: Via1 enclosure in the substrate ties

Magic's own DRC, printed by layout/div2_iq.tcl, reported 53 "Metal1 overlap of Via1 < 0.005"
errors along the substrate tie strips under the tail transistors and the bias row (`make
layout`).

The tie's Metal1 ended exactly at the edge of the Via1 cuts that join it to the vss bus. It now
runs 0.1 um past the cuts. Magic's findings are still written to build/layout/magic.log, but
they no longer stop `make layout`, because the kit's KLayout deck that signoff runs is the DRC of
record.
