# Loop: settling run over its CPU budget

## Failure

The first settling run of the two-run substitute had the behavioural oscillator and dividers,
and every other block in transistors, the output buffers and duty detectors included. It ran
at 5.5 CPU seconds a nanosecond, so 240 ns of settling alone would have taken about 22 CPU
minutes against 15 for the whole bench on a quiet machine (loop bench, typical corner,
schematic and model, 4 ns trial decks).

## Cause

The two transistor buffers and the two duty detectors switch at 6.4 GHz and took 55% of the
run's time (22.1 s for 4 ns with them, 9.7 s with their behavioural cells). They sit outside
the loop: their only tie to it is the load on the I and Q outputs, and the behavioural I/Q
divider does not model its load. The 1.5 ps step, set for the transistor tank, took most of
the rest.

## Fix

The settling run takes the behavioural cml_buf and duty_det as well, and a 3 ps step. The
detector, pump, filter, vtune and bias stay in transistors. The run then costs 1.5 CPU seconds
a nanosecond. The coarser step moves the second divider's edges by up to 0.85 ps against the
1.5 ps step, well inside the 25 ps lock limit. The check run keeps every block in transistors
at the 1.5 ps step, and power comes from it.
