# bias: Vbe transistor above the collector-emitter limit

The transistor that sets the Vbe-over-rppd current had its collector one
follower gate-source drop above its base, 1.86 V at the typical corner, which
is above the 1.6 V limit of npn13G2 (operating point, schematic).

A 100 kohm rppd now sits between the follower's gate node and the collector. It
carries the 6 uA collector current, so it drops 0.6 V and leaves 1.26 V across
the transistor without changing the loop. The largest collector-emitter voltage
in the block is now 1.38 V.
