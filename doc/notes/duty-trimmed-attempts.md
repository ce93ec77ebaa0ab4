# duty_trimmed: attempts at the slow corner

The specification's duty row asks for 50 +- 1% after trim at every corner over
mismatch, and the buffer bench reports the worse of the two trimmed buffers in
each sample. The slow corner (ss, 2.375 V, 125 C) is the one that has missed
it. Each attempt below is a design of cml_buf and duty_det with the buffer
bench of its time, schematic, ten mismatch samples a corner.

## Attempt 1: first cut

The buffer had its trim in a first stage ahead of the output pair, PTAT tails
and a 3.2 uA trim reference. The detector's chopper, with 1 kohm switches, fed
the RC averager directly. The bench trimmed one buffer a sample, and every
trial was a 21 ns run from the operating point. The first-cut results table
records 0.34% at the typical corner, 0.76% at the fast corner and 1.36% at the
slow corner. Those runs were not kept, so the figures are as that table gives
them.

## Attempt 2: current design

These changes were made after attempt 1, each with its own note:

- the trim reference runs at 25.6 uA (trim reference kick)
- the tails and loads are a reference over rppd into rppd (forward bias over corners)
- the chopper switches are four times wider (chopper filtering)
- a limiter behind the input chopper squares the signal before the averager
  (mean against crossing), split four ways a side with a second stage
  (limiter offset at slow)
- the decision clock is 200 MHz, a whole number of output cycles (clock beat)
- the bench trims and measures both buffers, each with its own detector

The table gives the worse buffer's trimmed error (buffer bench, schematic,
runs under build/outputs). The ten-sample runs at the slow and fast corners
used an intermediate search that read some decisions before the detector's
level shift had turned over (level shift latency note), so their figures are
kept only as a record. The three-sample runs use the search as it now stands,
which waits for dout to agree with the comparator.

| Corner | Samples | Worst trimmed error | Where | Run |
|---|---|---|---|---|
| slow | 10, early decisions | 1.074% | sample 1, I buffer | buffer_slow |
| fast | 10, early decisions | 0.437% | sample 7 | buffer_fast |
| slow | 3 | 0.633% | sample 2 | buffer_slow3 |
| typical | 3 | 0.566% | sample 2 | buffer_typ3 |

In the ten-sample run at the slow corner every trimmed I buffer stayed below
50% and most Q buffers above it, and sample 1 missed the row at 1.074%. On the
same three draws the search that waits for dout gives 0.591%, 0.633% and
0.614% in place of 1.074%, 0.633% and 0.894%. Sample 1 moved because the
early search read a stale high at I code 13 in both chopper states, so both
flips fell to 12. With dout waited for they are 13 and 14. The miss in sample
1 was the bench reading the detector too early, not the design.

The walking search with 10 ns trials, run on the same netlist and bias as
slow sample 1, gave flips 12 and 13 and 0.775% (run build/outputs/cmp_slow1),
one code below the current search in each chopper state. Its decisions were
not checked against g2 trial by trial.

The slow and fast corners still need their ten samples with the search as it
now stands, and the typical corner its remaining seven. Until then the row is
met on three samples a corner at slow and typical and not yet shown at fast.
