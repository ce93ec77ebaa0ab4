# PFD state at the operating point

## Failure

In the first mismatch run at typ, eight of ten samples of the pfdcp bench failed. In two of
them the circuit misbehaved: one measured -12 fC a cycle at 0.3 V, the other ended in a time
step too small. The other six only had their zero crossing outside the +-10 ps that the
balance runs covered.

## Cause

With ref and fb low at the operating point, the node y of each sampler has both of its paths
off, so its DC value is set by leakage. In the sample that failed at 0.3 V, dn came up on,
the pump sank its full current from the replica node, and the node fell to 0.13 V. The replica
amplifier slews at about 7 mV/ns, so the node had not recovered when the measured cycles began.

## Fix

The bench holds rst high for the first 0.5 ns, as the logic does before it releases the loop,
so both samplers start in reset with up and dn off. The loop run must do the same. The balance
search now fits a line to the charge near zero skew, so a static phase error a little outside
the skews run is extrapolated and not reported as a failure.
