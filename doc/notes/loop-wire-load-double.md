# Loop: wire loads counted twice on the detector outputs

## Failure

With the transistor pfd and cp in the loop, the top level added 5 fF of cparasitic on each of
up, upb, dn and dnb. A detector and pump bench in the loop's drive conditions (vctrl held at
0.6 V, typical corner, schematic) gave a net charge at zero skew of -0.08 fC a cycle without
those loads and -1.07 fC with them, a shift of about 6 ps of static phase error.

## Cause

The pfd already carries 4 fF on each output for the route to the pump, and its switch drivers
are sized for zero net charge with that load. The top-level load doubled it. Most other blocks
also carry the wire load of their own output nets, and the vco and bank each put the doubled
20 fF on the tank nets.

## Fix

circuit/pll.spice no longer adds loads on nets that a block already loads. Only the reference
route, which no block loads, keeps its 5 fF.
