# vco: tank swing spread across the bands

With the first coil model, whose whole loss is in series with the windings,
the differential swing ran from 0.69 Vpp at band 0 (11.5 GHz) to 1.23 Vpp at
band 31 (14.1 GHz) at 2.9 mA of tail current. No tail current kept both ends
inside 0.6 to 1.2 Vpp with margin.

A series-only loss makes the coil's Q rise in proportion to frequency (8.6 at
11 GHz, 11 at 14 GHz), so the tank's parallel resistance rises with its square.
The coil model now splits its loss evenly between series resistance and a
shunt to the centre tap, still with Q = 10 at 12.8 GHz. Its Q then peaks near
12.8 GHz and stays within 2% of 10 across the range, as for a coil designed for
this band. The swing now runs from 0.77 to 1.06 Vpp at 3.3 mA (range bench, typical
corner).

This fix lies in the coil model, not in the circuit. It holds only as far as
a drawn coil splits its loss in the same way.
