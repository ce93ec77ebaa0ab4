# layout: pSD spacing between npn13G2 cells

The first layout placed the npn13G2 cells of every row at a 7.0 um pitch. The kit's DRC deck
reported 47 pSD.b errors (pSD space 0.31 um) between neighbouring cells of the clock pair and the
data and hold row, and 3 more in the row of replica followers (`signoff run signoff/div2_iq.toml
--only drc,lvs`, GDS of `make layout`).

The kit's cell carries its pSD ring out to 3.35 um from the centre, so a 7.0 um pitch leaves a
0.30 um gap. Every npn13G2 row now uses a 7.4 um pitch, which leaves 0.70 um, and the deck finds
no violation.
