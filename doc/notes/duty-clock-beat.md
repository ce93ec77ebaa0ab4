# duty_det: 1 GHz bench clock beat with the output

With the decision clock at 1 GHz the limiter's mean, taken over one output
cycle, swung by 3 mV (about 3 trim codes) with a 2.5 ns period (buffer bench,
schematic, typical corner, nominal devices). Decisions on neighbouring codes
depended on where in that beat the clock edge fell.

6.4 GHz is not a multiple of 1 GHz, so the kick of each clock edge landed on a
different phase of the output and beat at 400 MHz.

In the chip clk is clk_ref4, 64 output cycles, so the bench clock is now 200 MHz,
exactly 32 output cycles, and each trial ends on one of its edges.
