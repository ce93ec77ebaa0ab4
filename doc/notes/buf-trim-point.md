# cml_buf: trim at the output stopped short of 50%

The first buffer was one pair with the trim current steered into its output
loads. On a 47% input the search settled at code 15, where the detector read
balance but the output crossed at 48.5% (buffer bench, schematic, typical
corner).

An offset added at the output moves the crossings of an edge that is still
settling, and the mean of that waveform is not zero when its duty is 50%. The
mean was zero near 48.2%, and the detector's limiter, which weighs the peaks
of its input, read balance at 48.5%.

The trim now offsets a first stage that drives a limiting output pair. The
output pair switches with the trimmed duty, and at 50% its two half-cycles are
mirror images, so any detector that is odd in its input reads zero there. The
input pair, now in the first stage, is still split four ways a side.
