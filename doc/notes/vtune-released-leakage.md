# Released vtune leakage at the slow corner

## Failure

With force low, vtune drew 235 nA from vctrl at 0.6 V and up to 311 nA over the control window
at the slow corner (125 C), against 19 nA at typ (vtune_tb deck, schematic). At 145 uA of pump
current that is about 5 ps of static phase error, five times the 1 ps that the budget allows for
leakage.

## Cause

The output devices (80 um PMOS and 48 um NMOS, both 0.5 um long) were turned off only by their
gates, at zero gate-source voltage, with the full vctrl across them.

## Fix

Each output device now has a switch in its source, off while force is low. The source node of
the stack floats a little away from the rail and drives the output device below zero
gate-source voltage. The released leakage fell to 2.7 nA at 0.6 V (6 nA over the window) at
slow and 0.46 nA at typ. The switches sit inside the buffer's feedback loop, so the forced
voltage moved by less than 1 mV.
