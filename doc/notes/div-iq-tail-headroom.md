# div2_iq: NMOS tails within 0.1 V of their knee

div2_iq has the clock replica that div2 had, vcc less about 0.27 V, with its
tail two base-emitter drops below it. The divider-chain bench read the smallest
tail drain-source voltage of the extracted divider at 0.668 V (typ), 0.722 V
(slow) and 0.665 V (fast) against 0.715 V in the row div2_iq_tail, which is
the tail's knee at slow (0.615 V) plus 0.1 V. At the typical and fast
corners the tails stand 88 and 100 mV above their own knees (0.580 and
0.565 V). Runs build/tails/dc2_typ, dc2_slow and dc2_fast of
`signoff sim signoff/azote.toml divchain --corner C` and knee4_typ,
knee4_slow and knee4_fast of the tailknee bench, extracted layout.

No bias level outside the cell moves the tail node alone. The tail current,
the replica current and so the replica drop are all copies of ibias, and
lowering ibias lowers the swing by the same share. The fix is the one made in
div2, a smaller replica drop (XRR1 to XRR4 shortened), which changes the drawn
cell, its DRC, LVS and extraction, and the quadrature runs. It has not been
made, and the row stands in signoff/pending.
