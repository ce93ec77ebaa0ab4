# Pump replica legs with narrow fingers

## Failure

The up current came out 5% below the down current at every vctrl (for example 142.2 uA
against 150.0 uA at 0.6 V, code 8, DC operating point of the pump alone on the schematic at
typ).

## Cause

The quarter-scale replica sink was drawn with the same lengths as the output sink but with
narrower fingers (4 um against 8 um). The sg13_lv_nmos model gives less current per width in a
narrow finger: a single 4 um finger carried 10.8 uA where a 16 um device of two 8 um fingers
carried 4 x 12.5 uA at the same bias. The replica loop balanced the replica correctly, so the
error went straight into the output branch.

## Fix

Every ratioed sink leg, the ibias diode and both replica and output legs now use 0.5 um fingers
(ng = w / 0.5 um), and the two PMOS sources use the same 12 um finger. The mismatch fell to
-0.76% at 0.6 V (pfdcp bench, schematic, typ).
