# Skew sweep times rounded in the deck

## Failure

The net charge against skew of the first pfdcp sweep rose in uneven steps on the positive side
(4.19 fC, 4.29 fC and 4.34 fC at 15 ps, 20 ps and 25 ps), while runs at a single fixed skew gave
a straight line (3.42 fC, 4.28 fC and 5.13 fC).

## Cause

The fb edge times and the integration windows were written with four decimals in exponent
form, which rounds a time beyond 100 ns to 10 ps.

## Fix

The times are written in nanoseconds with four decimals (0.1 ps), and the sweep is smooth (pfdcp
bench, schematic, typ).
