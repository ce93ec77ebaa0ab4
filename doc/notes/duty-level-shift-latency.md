# duty_det: decision turns over 6 to 9 ns after the comparator

In the buffer bench the detector's dout turned over 6 to 9 ns after the
second gain stage (g2) crossed zero. At the slow corner (sample 1, I buffer,
run build/outputs/buffer_slow) g2 crossed at 27 ns and dout fell at 33 ns, and
at the typical corner (sample 1, Q buffer, run build/outputs/buffer_typ) g2
crossed at 31.3 ns and dout fell at 38.5 ns. The third stage and the follower
outputs (fp, fn) follow g2 within a nanosecond. The delay is in the mirror
node (mir), which the 20 uA level-shift pair slews across the gates of two
48 um PMOS at about 30 mV a nanosecond.

A trial that ends before dout has turned over reads the previous decision.
The walking search held every later trial 10 ns, so a code whose g2 crossed
late in the trial could be read on the wrong side. In typical sample 2 it
read I code 19 low at 34 ns while g2 stood at +13.5 mV, and the flip came out
one code high (run build/outputs/buffer_typ_base). An intermediate
version of the shortened search, which ended trials after 5 ns on |g2| alone,
read it wrong often. Every one of the ten samples at the slow corner, and six
of the ten at the fast corner, had at least one trial whose dout disagreed with
a g2 of more than 10 mV (runs build/outputs/buffer_slow and buffer_fast,
checked trial by trial from the waveforms).

The bench then held a trial until dout agreed with the sign of g2, up to
20 ns, unless |g2| was within 5 mV of zero. That kept the decisions right but
made the trials next to a flip last 10 to 20 ns (search CPU note).

## Fix

The mirror PMOS (XM4A, XM4B and the dummy XM4C) went from 48 um by 1 um in six
fingers to 12 um by 0.45 um in two. The gate area on mir is nine times smaller
and the drain width on level four times smaller. The pair's 20 uA and the
40 kohm load are unchanged, so the detector draws the same current.

The table gives the delay from g2 crossing zero to level crossing vdd/2. It
comes from one detector on an ideal input whose duty steps between 49.85% and
50.15% every 12 ns, with the 200 MHz clock (schematic, nominal devices, runs
build/buffer3/exp/base_ntyp, base_nslow, v2_ntyp, v2_nslow and v2_nfast). The
first row is the step in which g2 approaches its final value slowly.

| Corner | Step of g2 | Before | After |
|---|---|---|---|
| typical | rising to 28 mV | 6.2 ns | 1.4 ns |
| typical | rising to 42 mV | 3.7 ns | 1.1 ns |
| typical | falling to -49 mV | 1.8 ns | 0.6 ns |
| slow | rising to 24 mV | 7.0 ns | 1.4 ns |
| slow | rising to 34 mV | 4.1 ns | 1.2 ns |
| slow | falling to -38 mV | 2.4 ns | 0.9 ns |
| fast | rising to 39 mV | not run | 1.1 ns |
| fast | falling to -73 mV | not run | 0.5 ns |

In the slow corner's first step the old level shift had not turned dout over
by the end of the 12 ns segment.

The narrower mirror needs more gate drive, so mir sits lower and the pair's
forward base-collector bias grows. In the same runs at the slow corner it rose
from 0.11 V to 0.16 V on XQ4B and from 0.01 V to 0.07 V on XQ4A, and level
peaked at 1.04 V at slow and 1.07 V at fast, below vdd. The dutydet bench gave
the same decisions, gain and decision point as before at all three corners,
and the same power within 2 uW (runs build/buffer3/dutydet_typ, dutydet_slow
and dutydet_fast).

In the ten-sample buffer runs (build/buffer3/buffer_typ, buffer_slow and
buffer_fast) the largest forward base-collector bias of any detector npn13G2
was 0.25 V at typical, 0.26 V at slow and 0.27 V at fast, each on the third
gain stage (XQ3A or XQ3B) and not on the level shift.

The logic's trial after a code change must still allow the averager's
settling before it reads dout, but no longer the 6 to 9 ns of this latency.

The duty tables were made again with the new detector
(build/buffer3/duty-tables). The typical and fast tables did not change. In
the slow table the threshold with chop low moved from 49.73% to 50.00%, one
code, and now equals the threshold with chop high. A level shift that had not
turned dout over within the table's 10 ns hold would explain the old value,
but the old run kept no comparator waveforms to check it. The logic bench
passed with the new tables, with no failures and no unknown outputs
(build/buffer3/logic).
