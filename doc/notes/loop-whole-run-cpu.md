# Loop: whole transistor lock run over its CPU budget

## Failure

The whole transistor lock run at the typical corner took 37 CPU minutes on a quiet machine, 32
of them for its 240 ns transient, against 30 minutes for a lock run in CI. Its preparation ran
four or five held oscillator runs (two gain points, a run near the lock point, sometimes a
second one, and a free pre-run from the start state), 36 to 47 ns of simulation in all.

## Cause

The transient is set by the rows that read its last 16 reference cycles. lock_c1_settled is the
binding one, because C1 carries the charge of the phase step and relaxes through the slow pole
near the filter's zero. A 230 ns run from a 130 ps start on commit a18393a with 230 ns set by
hand (runs build/cal/typ, slow, fast, schematic with div2_iq extracted) gives, read back from its
traces at shorter lengths:

| Run length | typ skew, C1 change | slow skew, C1 change | fast skew, C1 change |
|---|---|---|---|
| 180 ns | 14.3 ps, 0.86 mV | 7.6 ps, 0.58 mV | 12.5 ps, 1.18 mV |
| 200 ns | 9.9 ps, 0.61 mV | 8.9 ps, 0.36 mV | 9.1 ps, 0.94 mV |
| 230 ns | 7.2 ps, 0.40 mV | 9.0 ps, 0.16 mV | 6.6 ps, 0.72 mV |

At 180 ns the fast corner misses the 1 mV row, and at 200 ns it keeps only 6% of margin.

## Fix

- The held oscillator run from the start state (C1 at the two-point estimate of the lock point,
  vctrl 100 mV from it) is also the third point of the band's curve, so the near-point runs and
  the separate pre-run are gone. It is repeated, with C1 at the refined lock point, only when
  that point lies more than 2 mV from the estimate. Preparation is now 25 ns, or 36 ns with the
  repeat.
- The start skew is 110 ps, which still leaves 10% over the 100 ps row and scales the phase
  step's charge on C1 down by 15%, so the run stops 200 ns after the first reference edge.
- Slow starts with fb leading, typ and fast with fb lagging. The undershoot of the step at slow
  then runs against its static error (about -13 ps) instead of onto it. With the other sign the
  slow corner would need about 210 ns to hold its skew row.

The lock bench on commit 6dca29d (runs build/loopdev/typ, slow, fast, with the re-centred bank,
each beside up to seven other simulations) held every row at every corner:

| Corner | Start skew | Lock skew | C1 change | Model gap | Power | ngspice CPU |
|---|---|---|---|---|---|---|
| typ | 109.4 ps | 6.08 ps | 0.33 mV | 2.3% | 45.66 mW | 1997 s, start run repeated |
| slow | 110.7 ps | 8.43 ps | 0.39 mV | 11.2% | 40.02 mW | 1879 s |
| fast | 109.4 ps | 7.45 ps | 0.79 mV | 3.4% | 52.00 mW | 2507 s |

In the whole CI run on commit 6dca29d, with all 8 cores busy, the loop bench's ngspice runs took
1726 CPU seconds at typ (its start run repeated), 1624 s at slow and 2220 s at fast, against
about 2400 s at typ for the 240 ns run of the earlier design beside CI. The same bench outside CI
(runs build/loopdev/typ, slow, fast, more heavily loaded) took 1997, 1879 and 2507 s and gave the
same figures as the CI run. No run on a quiet machine was made. The fast corner runs about 25%
slower per simulated nanosecond than typ and sets the bench's time in CI.
