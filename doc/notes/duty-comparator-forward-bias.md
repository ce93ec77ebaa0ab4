# duty_det: comparator stages forward biased when driven hard

The comparator's second and third pairs ran at 20 uA into 17 kohm loads, a
0.35 V drop. Once the stage before one of them switches fully, its base sits at
vcc and its collector 0.35 V below, so in every settled decision one device of
each stage saw 0.35 V of forward base-collector bias (worked by hand from the
netlist, not simulated), above the 0.3 V rule.

Both pairs now run at 40 uA into 6 kohm, a 0.24 V drop. The first pair, which
sees only the averaged signal near balance, keeps its gain of 8 at 40 uA into
10 kohm and is split four ways a side. The largest forward base-collector bias
of any detector npn13G2 over the trimmed cycles is 0.16 V at the typical corner
and 0.29 V at the slow corner (buffer bench, schematic, nominal devices).
