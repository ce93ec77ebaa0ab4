# Both pump switches off at the pulse edges

## Failure

After the dummy node was fixed, the net charge at zero skew was still +9.1 fC at 0.6 V (pump
and PFD on the schematic, typ), a static phase error near -55 ps.

## Cause

up and upb crossed at about 0.42 V, but the PMOS switches, whose sources sit near 0.8 V, turn
off above about 0.35 V. dn and dnb crossed near 0.45 V, far below the 0.75 V at which the NMOS
switches turn on. At each edge both switches of a pair were off for 20 ps to 60 ps, the source
node rose by up to 170 mV, and at the end of the pulse the output PMOS conducted again from
that raised node while its gate was still rising. Skewing the rise and fall of single drivers
moved the error from one edge to the other without removing it.

## Fix

The idle-side gate of each pair is now the AND (NAND on the dn side) of the pulse and a copy
delayed by two inverters. It turns the idle switch off after the output switch has turned on,
and back on before the output switch turns off, so both are on together at every edge. The
zero-skew charge fell to 0.76 fC, and a 4 um pull-up in the upb driver brought it to 0.07 fC.
The largest static phase error over 0.3 V to 0.9 V is 0.53 ps without mismatch and 9.1 ps over
ten mismatch samples (pfdcp bench, schematic, typ).
