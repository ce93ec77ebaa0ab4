# div2_iq: clock common mode collapsed when hot

At the slow corner (125 C, vcc 2.375 V) the divider stopped dividing and
ran at about 2.5 GHz, its own free-running rate, with the 12.8 GHz clock
still applied (divchain bench, schematic). The clock bases sat at 1.17 V in
place of the 1.43 V that the 0.6 vcc divider was meant to give.

The clock pairs draw up to 15 uA of base current from the bias node. The
divider had a source resistance of about 19 kOhm, so the base current
pulled the common mode down far enough that the tails left their active
region.

The clock common mode now comes from an emitter follower on a 0.91 vcc
divider, and the base resistors went from 10 kOhm to 5 kOhm a side. The clock
common mode reads 1.45 V at the slow corner and the chain divides by 32 at the
slow, typical and fast corners.
