# vco: range bench past its time-out

In a whole CI run the range bench ran past its 10-minute time-out at all three
corners, so range_low, range_high, band_overlap and varactor_span gave no value.
The bench ran its tank sweep and its divided count as two ngspice processes at
once, inside a signoff job on a machine that signoff already fills. Run one
after the other with the bias block in both decks, the sweep took 263 s of CPU
and the divided count 70 s (range bench, typical corner, schematic, with the
machine at a load of about 5 of 8 cores).

The bench now starts one ngspice process at a time, and each part costs less:

- The sweep feeds the oscillator and div2_iq tails from current sources set to
  what the bias block gives in an operating-point run of the same deck. The
  block adds 40% to the CPU time of a tank count. The divided count keeps the
  block itself.
- A tank count covers 13 cycles from the tenth zero crossing, after a 0.2 pC
  kick, and stops 1.5 cycles after its last crossing at the lowest frequency
  counted so far. It reads 7 to 15 MHz below the settled frequency, where the
  former 16 cycles from the sixteenth crossing read 3 MHz below (bands 0 and
  31 at the typical corner, every band at the slow corner). Band 31 reads
  about 4 MHz closer than the others, so the least span comes out about 5%
  low at band 30 (2.76 against 2.91 steps from the tuning table at slow).
- The cap_cmim share is taken against band 16 at 0.3 V from the sweep itself,
  and the Kvco pair at band 16 is gone. Kvco now comes from the tuning tables.
- The divided count covers two periods of the third divider output and stops
  half a period after the edge that the sweep predicts.

The time step is 1.35 ps, which keeps 50 steps a cycle up to 14.8 GHz. The
typical corner now takes 161 s of CPU (135 s sweep, 26 s divided count) at the
same load, and the time-out is 16 minutes.
