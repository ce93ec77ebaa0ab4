# Loop: behavioural oscillator stopped on a step too small

## Failure

Once the top level stopped adding its own wire loads to the tank nets, the behavioural loop's
pre-run stopped at 8.1 ns with a time step of 2e-24 s, on the branch of the source that drives
tankn (behavioural loop, typical corner, model).

## Cause

The behavioural oscillator drove tankp and tankn with ideal voltage sources, so with the
behavioural bank's 1 fF and no wire load the sources drove the coil's inductors almost alone.

## Fix

Each source now drives its tank net through 5 ohm. The run then completes and the fb period
in the pre-run is 2.5000 ns, which is exactly 32 oscillator periods.
