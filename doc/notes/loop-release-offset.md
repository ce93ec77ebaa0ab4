# Loop: vctrl offset under 50 mV at release

## Failure

The lock run must start with C1 within 5 mV of the lock point and vctrl at least 50 mV from
it. The bench set vctrl 65 mV from the lock point at t = 0, but the detector is held in reset
for about 8 ns while the oscillator and dividers start. At release vctrl was only 42.6 mV from
the lock point at the typical corner and 45.3 mV at the slow corner, with C1 0.8 and 0.7 mV
from it (settling runs of the loop bench, schematic and model, runs build/loop/typ0 and
build/loop/slow).

## Cause

While the detector is held, vctrl shares its charge with C1 through R1. The offset decays with
about R1 times the capacitance on vctrl (near 19 ns at typ), so a third of it is gone by
release. C1 hardly moves because it is 24 times larger.

## Fix

vctrl now starts 100 mV from the lock point, and the settling run's free pre-run (same initial
state, detector held past release) reads vctrl and C1 at the release time. The run fails
before its closed part when vctrl is less than 50 mV or C1 more than 5 mV from the lock point
there. The whole transistor run takes the same check. The table gives the state at release with
the fix (loop bench, settling free run, schematic and model).

| Corner | Release | vctrl from lock point | C1 from lock point | Run |
|---|---|---|---|---|
| typ | 8.028 ns | -65.6 mV | -1.2 mV | build/loop/typ |
| slow | 8.066 ns | +69.5 mV | +1.0 mV | build/loop/slow2 |
| fast | 7.821 ns | -61.8 mV | -1.4 mV | build/loop/fast |
