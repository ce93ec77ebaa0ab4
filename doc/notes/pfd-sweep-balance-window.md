# Too few skews near a distant balance

## Failure

Slow sample 8 of the pfdcp bench stopped with "fewer than two points between 20.08 and 40.08
ps", so static_phase_error had no value for it. Its net charge at zero skew was -3.7 fC, and its
balance lay at +30 ps (pfdcp, slow sample 8, schematic).

## Cause

The slope ratio fits the charge within 10 ps of the balance. The sweep had skews of 20 ps and
50 ps and nothing between them, so a balance between about 30 ps and 40 ps from zero had a single
point in its window.

## Fix

The sweep now steps by 10 ps from -50 ps to +50 ps, with the 5 ps points kept near zero. Every
balance within 45 ps of zero has at least two points within 10 ps of it, and a pytest checks
this. A balance further out still stops the run, because its static phase error is far past the
15 ps limit in any case.
