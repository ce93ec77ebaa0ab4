# Skew sweep without an operating point at slow

## Failure

In the last CI run the nominal pfdcp run at the slow corner stopped in its first deck ("sweep:
ngspice exit 1"), so deadzone_monotonic and deadzone_slope had no value there. The sweep deck of
that revision, run alone with the present cells at the slow corner, stopped after 2.1 s of CPU
with "Transient op failed, timestep too small" (pfdcp sweep deck, slow, schematic).

## Cause

The cause is the one of the pump currents deck (see cp-currents-operating-point). The deck asked
for spice3 gmin stepping (`.option gminsteps=30`). It met NaN in a bipolar self-heating node of
the bias block and failed, source stepping failed after it, and the transient never started.

## Fix

Every pfdcp deck sets the detector's reset state through .nodeset lines and leaves gmin stepping
at its default. The sweep's operating point now converges at every corner, nominal and with ten
mismatch samples (pfdcp, typ, slow and fast, schematic).
