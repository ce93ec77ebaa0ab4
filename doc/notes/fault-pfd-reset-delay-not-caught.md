# faults: a detector fault that the pump bench does not catch

The first planted fault aimed at a short bench took the PFD's reset from the AND gate ahead of
its two-inverter delay pair (tests/faults/pfd_reset_delay_bypassed.patch), expecting the dead-zone
rows to fail. On a patched copy the pfdcp bench at typ still met both rows: least charge step
0.726 fC (0.675 fC clean) and slope ratio 122.2% (111.9% clean), schematic.

The samplers' own reset path (the AND gate, the reset NAND and the discharge of x) already keeps
the narrowest up and dn pulses long enough to turn the pump switches fully on at typ, so the delay
pair adds margin that the rows do not measure. Only typ was run; slow, where the edges are
slowest, was not.

The patch stays in tests/faults/ as a listed miss with no [[fault]] entry, since an entry that is
not caught would fail the fault check. The second circuit fault is now the vtune comparator on
the wrong ladder tap (tests/faults/vtune_low_tap_one_up.patch), which the row vtune_threshold
catches at 49 mV against 20 mV.

## Tried again on the detector sized for matching

The patch was applied to a copy of the design with the detector's edges sized for matching and
the idle buffer's pair at 0.75 um (see the notes on detector edges sized for matching and on the
idle buffer at the bottom of the window), and pfdcp was run nominal at every corner (schematic,
run outside CI). No row catches it.

| Corner | Least charge step, fault (fC) | Clean (fC) | Slope ratio, fault (%) | Clean (%) |
|---|---|---|---|---|
| typ | 0.673 | 0.184 | 122.0 | 123.4 |
| slow | 0.615 | 0.588 | 119.9 | 113.2 |
| fast | 0.732 | 0.317 | 126.0 | 81.3 |

Without the delay pair the reset comes about two gate delays sooner, the pump's on-time is
shorter and both rows read better than on the clean design, so the delay pair's margin is not
what the rows measure. The patch stays a listed miss with no [[fault]] entry.
