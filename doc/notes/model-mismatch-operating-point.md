# model: no operating point with mismatch

## Failure

The pump dc deck of the model bench (bias, pfd, cp, lpf, vtune in the pfdcp sweep's order)
found its operating point at the nominal corner, but with the kit's mismatch sections and
seed 1 or 2 every operating point failed (gmin and source stepping, then a transient operating
point that ran for 10 minutes). ngspice reported a singular matrix at the pump's amplifier node
(typ, schematic).

## Cause

The detector's dynamic nodes hold no defined dc level with rst asserted. Removing the
detector from the deck let the mismatch operating point converge, but that changes the
instance order and so every later mismatch draw.

## Fix

The seeded decks keep the detector and start from the nominal solution through .nodeset
lines written from the nominal run. An operating point then takes 0.4 s.
