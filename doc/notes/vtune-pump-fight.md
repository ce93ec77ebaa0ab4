# Forced voltage pulled by the pump

## Failure

With the pump sinking 194 uA (code 15) the forced voltage fell 20 mV at the 0.9 V target,
for a worst error of 21.9 mV (vtune_tb deck, schematic, typ).

## Cause

The output source was a fixed 250 uA, so the output NMOS had to move between 46 uA and 434 uA
to absorb the pump either way. Its gate swept 160 mV, the first-stage load left saturation at
the low end, and the first-stage gain fell to about 22.

## Fix

The output source carries 400 uA and the NMOS is 48 um wide, so its current moves between
about 200 uA and 600 uA and its gate swing halves. The worst error with the pump fighting
either way is 11.7 mV. The extra current flows only while force is high.
