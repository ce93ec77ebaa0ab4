# Loop: reference taken from the free-running oscillator

## Failure

The first lock bench took its reference period from fb in a pre-run, with vctrl preset to
0.6 V in band 18 at every corner. The reference therefore matched the oscillator at the preset
by construction, and the run showed phase settling only. At slow and fast the same preset put
fb at 384 MHz and 420 MHz, outside the 390.6 to 409.4 MHz reference range, so the bench stopped
after its pre-run and gave no lock figure there (loop bench, slow and fast corners, schematic).

## Cause

The bench had no lock point of its own. One band and one control voltage can suit only one
corner, and a reference derived from the oscillator hides any error in that preset.

## Fix

The reference now has a fixed frequency at each corner (400, 390.6 and 409.4 MHz). The band
comes from the presets table, and the bench finds that band's lock point from transistor
oscillator runs at the corner, with the detector held in reset. A lock point outside 0.3 to
0.9 V fails the run. C1 starts at the lock point and vctrl 65 mV from it, so a frequency error
must be pulled in as well as the 130 ps phase error. The table gives the first runs of the new
bench with provisional bands, before the presets table existed (loop bench, two-run substitute,
schematic and model for the settling run, schematic for the check run).

| Corner | Band | Lock point | start_skew_ps | lock_skew_ps | c1_change_mv | count_error | correction_sign | power_mw |
|---|---|---|---|---|---|---|---|---|
| typ | 17 | 0.599 V | 131.2 | 13.8 | 0.47 | 0 | 1 | 43.2 |
| slow | 20 | 0.601 V | 132.5 | 3.4 | below 0.4 | 0 | 1 | not read (the run stopped on its power window) |
| fast | 14 | 0.460 V | 130.8 | 13.7 | 0.59 | 0 | 1 | 48.9 |
