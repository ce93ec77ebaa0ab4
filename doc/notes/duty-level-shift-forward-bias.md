# duty_det: level shift pair forward biased when hot

Over the first mismatch samples at the slow corner the level shift pair (XQ4A
and XQ4B) saw 0.32 to 0.35 V of forward base-collector bias in a settled
decision (buffer bench, schematic, slow corner, samples 2 to 4), above the 0.3 V
rule, and 0.29 V with nominal devices.

At 125 C the 10 uA followers drop only about 0.62 V, so the pair's bases sit
high, while the diode-connected PMOS above each collector drops about 0.85 V.

The followers now run at 40 uA, which adds about 47 mV of Vbe, and the three
mirror PMOS are three times wider, which lifts the collectors by about 50 mV.
The largest forward bias of any detector npn13G2 is now 0.21 V at the slow and
fast corners (buffer bench, schematic, slow sample 4 and fast nominal).
