# duty_det: chopper switches filtered the edges

Behind the 1 kohm chopper switches the limiter's input swung 96 mV where the
buffer swung 230 mV, and its crossings lagged by 32 ps. The lag differed by
1.3 ps between rising and falling edges, so the chopped signal read 50.22% while
the buffer output read 49.68% (buffer bench, schematic, typical corner, nominal
devices, I buffer trimmed from a 47% input).

The switches and the limiter's input formed a 50 ps low-pass at 6.4 GHz, whose
crossing delay depends on how far each half-cycle had settled, which the trim
changes.

The switches are four times wider (250 ohm). The lag is now 21 ps and the gap
0.28%, and the trimmed error of the worse buffer went from 0.76% to 0.41% in
the same run.
