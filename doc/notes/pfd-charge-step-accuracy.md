# Net charge set by the time step

## Failure

While the time step of the pfdcp decks was checked for a CPU cut, the figures at the 20 ps step of
the bench differed from a 5 ps reference run by more than a tenth of their margins. The
zero-skew charge at 0.6 V was off by 0.28 fC (2.0 ps of static phase error) and the slope ratio
by 15 points (pfdcp decks, typ, nominal, schematic).

## Cause

ngspice allows each capacitor charge a truncation error of at least chgtol, 10 fC by default.
That is more than the whole net charge of a cycle near balance, so the step control passed the
detector and switch edges in steps that the 20 ps limit alone decided. A 50 ps limit with the
default chgtol gave errors of up to 3 fC.

## Fix

The sweep and point decks set `.option chgtol=1e-16` and a 50 ps step limit. The table compares
the figures of the old settings and of the new ones with a run at a 5 ps step and the same
chgtol, on the schedule of the time (typ, nominal, schematic).

| Figure | 20 ps, default chgtol | 50 ps, chgtol 0.1 fC | 5 ps, chgtol 0.1 fC | Tenth of margin |
|---|---|---|---|---|
| Zero-skew charge, code 6, 0.6 V (fC) | -0.590 | -0.285 | -0.314 | 0.17 |
| Zero-skew charge, code 0, 0.9 V (fC) | 0.015 | -0.145 | -0.160 | 0.13 |
| Zero-skew charge, code 6, 0.3 V (fC) | 0.125 | 0.169 | 0.167 | 0.17 |
| charge_step_min_fc | 0.581 | 0.655 | 0.652 | 0.065 |
| slope_ratio_pct | 96.7 | 107.9 | 111.3 | 4.1 |
| slew_rise_error_fc | 1.160 | 1.148 | 1.146 | 0.025 |
| slew_fall_error_fc | -1.026 | -1.002 | -1.002 | 0.025 |
| CPU of the sweep deck (s) | 30 | 41 | 82 | |

The tenth of margin of a charge is that of the static phase error (12.7 ps at the reference)
times the pump current of the point. Every figure of the new settings lies within it. The old
settings miss it for the charges at 0.6 V and at code 0, for the smallest step and for the slope
ratio. With a chgtol of 1 fC the sweep took 28 s, but the zero-skew charge moved by 0.10 fC and
slew_fall_error_fc by 0.12 fC. A chgtol of 0.3 fC moved the charge by 0.10 fC for 39 s.
