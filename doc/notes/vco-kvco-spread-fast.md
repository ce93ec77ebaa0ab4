# vco: Kvco spread across the window at fast

The varactor sections are meant to keep Kvco within 20% across the 0.3 V to 0.9 V window. At the
fast corner the vco bench reads a 30.1% spread at band 18, because the slope near 0.9 V is 28%
above the slope at 0.6 V. The table gives the three slopes, each taken over 0.1 V (vco bench,
schematic, runs build/blocks/vco_typ, vco_slow and vco_fast).

| Corner | Kvco at 0.3 V (MHz/V) | Kvco at 0.6 V (MHz/V) | Kvco at 0.9 V (MHz/V) | Spread (%) |
|--------|-----------------------|-----------------------|-----------------------|------------|
| typ    | 383.5                 | 381.4                 | 420.0                 | 10.1       |
| slow   | 361.3                 | 368.3                 | 310.4                 | 15.7       |
| fast   | 370.0                 | 377.4                 | 483.8                 | 30.1       |

No locked row reads this spread. The loop gain is set from counts at 0.45 V and 0.75 V, so a lock
point near 0.9 V at fast will see a higher gain than the calibration measured. The cause has not
been investigated, and the varactor taps are unchanged.

The spread later moved the highest loop bandwidth at fast past its limit, and the varactor
sections were redesigned, as the note on Kvco ripple and the highest loop bandwidth at fast
describes.
