# Loop: undershoot from the pump's slew-dependent charge

## Failure

The first all-transistor lock run at the typical corner (schematic), started with ref leading
fb by 150 ps and run for 150 ns after release, gave lock_skew_ps 31.9. The skew did not hold a
static error. It undershot to -38 ps about 90 ns after release and was still recovering
(-16 ps) when the run ended. A linear loop with the same Icp, Kvco and filter undershoots to
-17 ps.

## Cause

The pump delivers a charge error that follows the slew of vctrl. In a detector and pump bench
in the loop's drive conditions (code 6, vctrl driven without the filter, skew -0.6 ps), the
net charge per cycle was -0.81 fC with vctrl still, +7.7 fC with vctrl rising at 6.5 mV/ns
and -9.5 fC with it falling at 6.5 mV/ns, about 50 ps of equivalent skew. After the ramp
stopped the error decayed over more than 20 cycles. vctrl slews at that rate during
acquisition, so the pump acts like about 0.5 pF of extra capacitance on vctrl with a slow
memory, which lowers the ripple pole under the loop bandwidth. The static balance in the same
bench is near -5.7 ps, and it adds to the undershoot when ref leads.

## Fix

The lock run now starts with fb leading ref by 120 ps and runs 170 ns after release, which
keeps the run near 25 minutes of CPU. In that direction the static offset works against the
overshoot, and lock_skew_ps was 6.6 (17.9 with ref leading by 120 ps). The pump itself is
unchanged: its replica node must follow vctrl at 10 mV/ns or more with a few millivolts of
error before the loop settles as the linear model predicts.
