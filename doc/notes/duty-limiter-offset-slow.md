# duty_det: limiter offset moved the mean at the slow corner

In four of the first six mismatch samples at the slow corner the two chopper
states flipped 9 to 22 codes apart, and in the fourth the Q search with chop
low ran down to code -32 without a flip (buffer bench, schematic, slow corner,
samples 1 to 6). The trimmed error still read 0.45% there, because the clamped
code happened to lie near the true flip.

Behind the chopper the buffer's output swings about 250 mV peak-to-peak at
125 C, which the single limiter pair (Nx=1 a side) did not switch fully. Its
output then carried its own offset into the mean: the limiter read 55.4% duty
from a chopped input of 49.5%, and the averager sat 20 mV (about 5% of duty) off
balance. Chopping cancels such an offset only while both flips stay inside the
trim range.

The first stage is now four instances a side with 2 um wide loads, and a second
pair (one instance a side) follows it, which the first switches fully at every
corner. On a new draw at the slow corner the flips came out 9 and 3 codes apart
and the trimmed error was 0.41%.
