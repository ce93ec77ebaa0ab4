# pfdcp CPU time a run

## Failure

A probe of the pfdcp bench at typical sample 1 took 179.4 s of CPU, at the 3-minute budget of a
sampled run, which a loaded CI machine doubles. Most of that time went to operating points. Run
again at typical sample 1 on the present cells, the bench of that revision spent 31 s on the
sweep deck and 41 s on the pump currents deck, whose operating points went through spice3 gmin
stepping and source stepping before the second one failed (see cp-currents-operating-point). The
present decks reach each operating point in one pass of dynamic gmin stepping.

## Changes

The bench runs its decks one after another in one ngspice process at a time: the sweep deck
(zero-skew point, skew sweep and ramps at code 6), the pump currents deck and eight static error
points. The table gives the CPU time of each part at typical sample 2, before and after the
changes, on the shared machine at a load of about 5 of 8 cores (pfdcp, typ sample 2, schematic).

| Deck | Before (s) | After (s) |
|---|---|---|
| Sweep | 25.7 | 45.2 |
| Pump currents | 6.0 | 4.3 |
| Eight static error points | 26.6 | 29.0 |
| Whole run | 58.2 | 78.5 |

A run now takes 68 s to 104 s over the thirty samples of typ, slow and fast, against 58 s to
72 s for the eighteen completed runs of the former bench. The time step fix (see
pfd-charge-step-accuracy) costs about 40% a cycle (41 s against 30 s for the same sweep, run
back to back), so the cuts below could not bring the run under its former time:

- A static error point averages the second and third cycles after its operating point instead
  of the fifth and sixth. The result lies within 0.02 fC of the charge after 24 cycles.
- The cycles after the last measured ramp cycle are no longer simulated.
- The pump currents deck runs at a 0.5 ns step instead of 0.2 ns. Its currents agree within
  0.004 uA and its CPU time halves.

The sweep gained four skews for the balance window (see pfd-sweep-balance-window).

The following cuts were measured and not kept:

| Cut | Figure moved |
|---|---|
| Lead-in ramp to 0.45 V at 30 mV/ns | slew_rise_error_fc by +0.05 fC |
| Ramps in a deck of their own, from rest at 0.45 V | slew_rise_error_fc by -0.13 fC |
| One cycle at each skew instead of two | slope_ratio_pct by +9 points |
| Pump currents dwell of 40 ns | icp_up_ua by -0.3% at code 6, replica loop not settled |

The ramps carry the history of the filter, whose R1 and C2 settle in about 18 ns, so their
start can't be shortened without moving the slew figures. The KLU solver gave no gain.
