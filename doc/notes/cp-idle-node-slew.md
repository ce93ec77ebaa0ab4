# Pump charge while vctrl slews

## Failure

The net charge per cycle followed the slew of vctrl: -0.81 fC with vctrl still, +7.7 fC with
vctrl rising at 6.5 mV/ns and -9.5 fC with it falling (detector and pump at code 6, vctrl driven
without the filter, schematic, typ). The bench of the time held vctrl with an ideal source, so it
never saw the error.

## Cause

The idle switches steered into the replica node, and the same node carried the 1 pF Miller and
2 pF hold capacitors to vss. While vctrl slewed, the replica loop had to move those 3 pF with it,
and the only current that could do so was an imbalance of the source and sink, about 20 uA. The
imbalance reached vctrl through the reset pulse of every cycle.

## Fix

The idle switches now steer into a node of their own (idle), held at vctrl by a two-stage buffer
with a 250 uA output source. The replica loop is compensated at vbp (0.2 pF to vdd with the source
gates), and its 1 pF hold capacitor with a 5 kOhm zero returns to idle rather than to vss, so the
capacitor moves with vctrl and draws nothing from the replica. The pfdcp bench now ramps vctrl at
10 mV/ns either way through the real filter. Beyond the pump's own 76 fF, the charge changes by
1.13 fC at typ, 1.16 fC at slow and 0.98 fC at fast (pfdcp, code 6, schematic), against the
1.4 fC of the row pump_slew_charge. The rest comes from the replica node's own capacitance, which
the quarter-scale replica multiplies by four, and from the lag of vbp behind its static value.
