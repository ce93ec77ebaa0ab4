# cml_buf: upper trim bits starved of headroom

With the trim moved to the first stage, the highest code reached only 50.3% on
a 47% input, while the lowest reached 41.9% (buffer bench, schematic, typical
corner). At the operating point code 0 gave -2.7 mV between the first-stage
outputs where +1.0 mV (half a step) was intended.

The hv switches of the two largest bits were drawn at 1.2 um and 0.6 um. At
their 45 uA and 90 uA they needed over 1.1 V of gate drive, which pulled the
shared source node to 0.1 V and pushed the sg13_lv current sources of those
bits into triode, so they carried less than their binary weight.

Every switch is now sized for about 0.8 V of gate drive at its own current
(0.5 um per unit step, 16 um for the sign bit). The source nodes sit at 0.39 V,
code 0 gives half a step, and the range became symmetric about the untrimmed
duty.
