# duty_det: averaged mean left the crossing duty

With both buffers trimmed in one sample, the buffer on a 53% input stopped at
51.23% while the one on a 47% input stopped at 49.70% (buffer bench, schematic,
typical corner, nominal devices, averager fed by the chopper). The detector's
two chopper states agreed, so no offset was left over.

The averager read the mean of the buffer's outputs. At 6.4 GHz those settle
only partly in each half-cycle, and the trim moves their levels as well as
their crossings, so the mean reached zero at a crossing duty that followed the
trim code. Buffer-only runs put the gap near 0.03% a code, in the direction of
the untrimmed duty.

A limiter behind the input chopper now squares the chopped signal before the
averager. Its offset and edge asymmetry are chopped away with the rest. With a
single pair into 670 ohm the same run stopped at 49.68% and 50.75%.
