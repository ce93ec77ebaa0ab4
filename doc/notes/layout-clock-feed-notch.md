# layout: Metal3 and Metal4 notches at the clock feed

Joining each pair of clock tracks just past the clock pairs, with a single line on to the feed,
first gave 6 M3.b and 4 M4.b errors at x = 62 and 63 um (`signoff run signoff/div2_iq.toml
--only drc,lvs,pex`).

The new line ran at y = 2.4 um and met the resistor feed's via stack at y = 2.92 um through a
second stack, and the two 0.4 um pads left notches narrower than 0.21 um. The line now runs at the
resistor feed's own level (2.92 um), with one stack, and the deck finds no violation.
