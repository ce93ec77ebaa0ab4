# vtune levels from a ladder across vdd

## Failure

The forced levels and the window thresholds were taps of an rppd ladder across vdd, so they moved
with the supply. The force error reached 62.7 mV at slow and 49.2 mV at fast, and the comparators
tripped at 0.285 V and 0.855 V with vdd at 1.14 V (vtune_tb, schematic).

## Cause

A ratio of vdd is no absolute level. The window comparators must agree with the 0.3 V and 0.9 V
ends of the control window at every corner.

## Fix

The ladder is 18 rppd units fed by the bias block's ivtune (25 uA at typ) through the new port
iref, so a tap is a current times rppd. Two more failures showed up on the way.

1. The high comparator's NMOS pair, with its inputs at 0.9 V and vdd at 1.14 V, could not pull
   its output below the threshold of the inverter after it. It tripped at 0.968 V at slow. Both
   comparators now have a second gain stage sized against their own load diode, and trip within
   0.2 mV of their tap.
2. At 0.9 V and slow the 400 uA output source ran in triode and could not cover 177 uA sunk by the
   pump, so the forced level fell 14 mV below its idle value (22.5 mV force error). The output
   source is now 800 uA and the sink device 96 um.

The product of ivtune and rppd still moves by +1.5% at slow and -1.6% at fast, so the ladder
units are 0.3% under 2 kOhm to centre that spread. The force error with the pump fighting at full
current is 8.0 mV at typ, 15.5 mV at slow and 17.4 mV at fast, and the thresholds lie within
3.8 mV, 10.2 mV and 14.4 mV of 0.3 V and 0.9 V (vtune_tb, schematic, bias block in the bench).
The released leakage is 0.9 nA at typ and 5.6 nA at slow, at 0.6 V.
