# Detector edges sized for matching

## Failure

With the reworked pump, static_phase_error still read 15.2 ps at typ and 17.3 ps at slow for
the worst of ten samples (CI run on 19bc536, pfdcp, schematic). The device-by-device run before
the pump rework put the detector's two input NMOS devices first (2.29 ps and 2.25 ps at
1 sigma) and left a long row of detector devices near 1 ps each (see the note on static phase
error over mismatch samples).

## Cause

Each device that times the rising edge of ref or fb, or the reset edge, moves the pulse widths
by its own current error times its share of the delay. Two kinds of spread dominate. The
threshold spread of the kit (delvto) falls with the root of the gate area, and carried most of
the share of every NMOS device in the table. The length spread (2 nm an instance, whatever the
width) carried most of the share of every PMOS device at 0.13 um, and an m factor or a wider
device does not average it, since the kit draws one length for the whole instance.

## Fix

Only the devices on the timed edges changed; the falling edges have half a reference period.

| Device | Before | After | Reason |
|---|---|---|---|
| Input inverter NMOS (XMRI2, XMFI2) | 0.5 um / 0.13 um | 3 um / 0.13 um | six times the area; pulls the rising input edge down |
| Input inverter PMOS (XMRI1, XMFI1) | 1 um / 0.13 um | 1 um / 0.26 um | weak, so the stage is pull-down heavy |
| Second inverter PMOS (XMRI3, XMFI3) | 3 um / 0.13 um | four instances of 2 um / 0.13 um | four draws of length; drives the clock gates |
| Second inverter NMOS (XMRI4, XMFI4) | 1.5 um / 0.13 um | 1 um / 0.13 um | falling edge only |
| Sampler restore and output PMOS (XMU4, XMU7, XMD4, XMD7) | one instance | four instances, same total width | four draws of length, same load on x and y |
| Delay pair NMOS (XMUA2, XMDA2) | 1 um / 0.13 um | 2 um / 0.13 um | twice the area |
| Delay pair PMOS (XMUA3, XMDA3) | one instance | four instances, same total width | four draws of length |

The reset path and the output stages were left as they were, so the on-time and the drive of the
switches, which the dead-zone rows at fast depend on, did not change. The kit draws mismatch in
netlist order, so the new instances shift the draws of every later device, and a sample number
names a different draw than before.

## Result

With the pump as in the CI run on 19bc536, the worst of ten samples became 12.5 ps at typ,
15.9 ps at slow and 9.8 ps at fast (pfdcp, ten samples a corner, schematic, run outside CI). Slow still missed, at code 0 and 0.3 V, where the idle buffer's offset takes over (see the
note on the idle buffer at the bottom of the window). With the buffer's input pair at 0.75 um as
well, the rows read as below (pfdcp, nominal and ten samples a corner, schematic, run outside CI
with signoff sim, 89 to 129 s of CPU a run; the CI run on c36b017 gives the same
figures).

| Corner | Nominal (ps) | Worst of ten (ps) | Least charge step (fC) | Slope ratio (%) | Slew error (fC) |
|---|---|---|---|---|---|
| typ | 5.33 | 12.27 (sample 3) | 0.184 | 123.4 | 0.98 |
| slow | 4.54 | 12.69 (sample 3) | 0.588 | 113.2 | 1.21 |
| fast | 9.09 | 9.11 (sample 3) | 0.317 | 81.3 | 1.01 |

static_phase_error is met at every corner with 2.3 ps of margin at least. The 5 ps that the
design aimed at is not reached. The worst points of every corner lie at 0.3 V, codes 0 and 6.
The nominal error at fast (9.09 ps, code 0 at 0.9 V) is the largest nominal figure; it was
3.2 ps to 5.6 ps before, and the detector's re-centring pull-up (XMUA5) was not retuned.
