# flow: fb counter setup at the slow corner

The first complete run of the stock flow routed without violation but ended with a worst setup
slack of -0.040 ns at the slow corner (routed layout, the flow's own extraction, 5% derate). The
failing path was the fb counter's carry chain, u_counter.count[0] to u_counter.count[13], at the
500 MHz fb clock. Its clock-to-output and nine gate levels took 1.84 ns against 2.14 ns of
required time after the tree. The run was made by hand in build/flow/try with SETUP_SLACK_MARGIN
at 0.05 ns.

Repair had met setup after the clock tree (+0.06 ns), but the global route's parasitics moved the
worst slack to -0.19 ns, and the repair after routing recovered only part of it. The cause is
the gap between the placement estimate and the routed wires on a path that has little slack at
500 MHz.

SETUP_SLACK_MARGIN was raised to 0.20 ns so that repair upsizes the chain beyond the routing
loss. The next run (build/flow/try2, same design) ended at +0.074 ns setup at slow and +0.072 ns
hold at fast. Neither the 5% derate nor the 500 MHz fb clock was changed.

Both runs gave ABC a clock period of zero, because the platform reads the period off a literal
number after -period in the SDC and the SDC gives it as a Tcl variable. ABC_CLOCK_PERIOD_IN_PS is
now set to 2000 (the fb period) in the flow's configuration, and the figures of the datasheet
come from the run made after that change.
