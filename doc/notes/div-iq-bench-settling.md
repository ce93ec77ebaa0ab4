# iqdiv bench: quadrature read before the devices warm up

The iqdiv bench reads quadrature over output cycles 9 to 13, 1.25 ns to 1.9 ns
after the operating point, and the whole deck runs 2.6 ns at each tank swing.
The kit's npn13G2 model heats through its own thermal network, and for Nx=1 the
model card gives 11.4 kK/W and 0.43 pF, a time constant near 4.9 ns. The read
could therefore fall inside the thermal settling of the latches, where a
temperature difference across a pair acts as an offset.

To check it, the deck of typical sample 1 was run for 24 ns at the smallest
tank swing, with the phase read over four cycles from several start points
(schematic, typical corner, run build/outputs/exp_iq_settle). The table gives
the I-to-Q phase against the time of the first edge read.

| First edge | I-to-Q phase |
|---|---|
| 1.30 ns | 89.562 deg |
| 3.02 ns | 89.529 deg |
| 6.15 ns | 89.532 deg |
| 9.27 ns | 89.534 deg |
| 14.0 to 21.8 ns | 89.533 deg |

The short window reads 0.03 deg from the settled phase, which is below a
fiftieth of the 1.54 deg left to the specification's limit in that sample, so
the bench is kept as it is.

The table gives the CPU time of ten samples at each corner and the worst
quadrature error (iqdiv bench, schematic), on this machine while about five
other simulations ran.

| Corner | CPU time, ten samples | A sample | Worst quadrature error | Run |
|---|---|---|---|---|
| typical | 351 s | 35 s | 0.633 deg (sample 9) | build/outputs/iqdiv_typ |
| slow | 389 s | 39 s | 0.849 deg (sample 9) | build/outputs/iqdiv_slow |
| fast | 440 s | 44 s | 0.459 deg (sample 9) | build/outputs/iqdiv_fast |

The deck runs a fixed length, so every sample costs about the same, inside the
1.5 minutes of the CPU budget. The bench's time-out of 5 minutes is more than
twice that.
