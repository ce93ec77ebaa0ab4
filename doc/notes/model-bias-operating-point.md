# model: bias block without an operating point at slow

## Failure

At the slow corner the model bench's detector deck stopped in its transient operating point,
and later its pump dc deck did too (model bench, slow, schematic). ngspice reported a NaN from
the self-heating node of xbias.xq1a, after gmin and source stepping had failed. An operating
point of the bias block alone, its outputs loaded by resistors, fails the same way.

## Cause

The VBIC self-heating node of the PTAT core's bipolar receives NaN during gmin stepping at
125 C. The bias block's own bench never meets this, because it starts from 0 V with uic.

## Fix

A deck of the model bench that fails is run once more from rest (a 1 us transient from 0 V
with gear integration and uic), and then again from that end state through .nodeset lines. The
log names every deck that took this path. The failed attempt costs about 28 s of CPU at slow.
