# Pump currents deck without an operating point

## Failure

In the last CI run, 27 of 30 typical-corner samples of the pfdcp bench stopped in the pump
currents deck ("currents: ngspice exit 1"), so static_phase_error had no value for them. The
failure was reproduced with the deck of that revision and the present cells at typical sample 1.
The transient ran to its end, and the operating point of the 10 MHz .ac run that follows it
failed with "The operating point could not be simulated successfully" after 35 s of CPU (pfdcp
currents deck, typ sample 1, schematic). The whole bench of that revision stopped there with the
same message as in CI.

## Cause

The deck set `.option gminsteps=30`, which selects the older gmin stepping of spice3. In that
mode a bipolar self-heating node of the bias block receives NaN, gmin stepping fails and source
stepping fails after it. The transient operating point reached a solution only through source
stepping, and the .ac operating point, which starts again from nothing, did not. The detector's
dynamic nodes also hold no dc level with rst high, so the starting guess was poor for every
sample.

## Fix

The deck gives the detector its reset state through .nodeset lines and keeps the default dynamic
gmin stepping. Both operating points of the deck now converge in one dynamic gmin pass, and the
deck takes about 4 s of CPU at its 0.5 ns step. It ran clean at every corner, nominal and ten
mismatch samples each (pfdcp, typ, slow and fast, schematic).
