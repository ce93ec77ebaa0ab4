# loop: a gain run with a single fb edge at slow

With the larger cml2cmos, the loop bench at slow stopped in its first oscillator run (osc_450,
vctrl preset 0.45 V), because fb showed one rising edge where the bench needs two to read the
division ratio (loop bench, schematic with div2_iq extracted, run build/v7/loop_slow).

The gain runs end at 6 ns. div8 began toggling at 1.14 ns and fb first rose at 3.485 ns, so its
next edge fell near 6.05 ns, just past the end. Where the divide-by-four starts in its count
depends on the chain's start-up, which the converter's new coupling and feedback time constant
moved. The oscillator was running normally, and the tank and every divider stage toggled.

The gain runs now end at 7 ns, which leaves room for a first fb edge up to one reference period
late. This adds about 1 ns of simulation to each of the two gain runs.
