# Loop: behavioural dividers stuck at the operating point

## Failure

The first behavioural loop run gave no fb edge at all. Every behavioural divider (div2_iq, div2,
tspc_div4) sat at its operating point with its latch states within 3 mV of zero while the tank
drive swung 0.5 V differential (behavioural loop, typical corner, model).

## Cause

Each behavioural latch tracks its input while its clock phase is high. Both phases were
tanh-weighted around zero differential clock, so for a few picoseconds at every clock crossing
both latches were transparent together. The two latches then form a loop with one inversion,
which is negative feedback, and it pulled the states back to the symmetric operating point at
every crossing faster than the toggling could grow.

## Fix

The clock phases now leave a gap of 0.1 V around zero (0.2 in the second stage of the
divide-by-four), so the latches are never transparent together, and an offset of 0.5 added to
the master's target after t = 0 starts every divider from the operating point. The offset
decays over 2 ns. With a 20 ps decay it was gone before the first stage of the divide-by-four
toggled, the second stage left its operating point only slowly, and its late start read as a
0.08% fb frequency error in the pre-run. The behavioural loop now locks from 120 ps with
lock_skew_ps 10.6 (loop_behav bench).
