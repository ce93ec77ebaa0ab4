# vco: Kvco low at the bottom of the window

With the varactor gate taps at 1.15 V, 1.45 V and 1.75 V, Kvco at band 14 was
230 MHz/V between 0.25 V and 0.35 V against 389 MHz/V at mid window, 40% low
(transient counts every 0.1 V, typical corner, ideal 30 fF divider load).

The lowest section turned on near 0.45 V, so half of its slope lay below the
window. The taps are now 1.05 V, 1.42 V and 1.75 V, which gave 309 to 333 MHz/V
from 0.25 V to 0.95 V in the same run.
