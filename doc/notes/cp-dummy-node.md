# Pump dummy node away from vctrl

## Failure

With a separate five-transistor follower driving the dummy node, the dummy sat 43 mV to 70 mV
below vctrl in a running transient (vctrl held at 0.6 V, zero skew, schematic, typ), and the
net charge at zero skew was +7.2 fC, a static phase error of about -50 ps.

## Cause

The follower has an output resistance of about 1/gm (5 kOhm at a 25 uA tail). The steered-off
source and sink currents do not cancel exactly at the dummy node, and the source and sink nodes
recharge into the dummy after every pulse, so a few microamps of net current moved the dummy
by tens of millivolts. Each swap between dummy and vctrl then shared the charge of the large
source and sink nodes with vctrl.

## Fix

The follower was removed. The idle switches now steer into the replica node, which the replica
amplifier already holds at vctrl through its two-stage loop (amplifier and source devices),
and a 2 pF capacitor holds it during the skew interval. The node stays within 2 mV of vctrl.
The remaining zero-skew charge came from the switch timing (see pfd-switch-overlap).
