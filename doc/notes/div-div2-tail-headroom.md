# div2: NMOS tails near their knee

The div2 tail node sits two base-emitter drops below the clock replica, which
was vcc less 0.265 V. The divider-chain bench read the smallest tail
drain-source voltage of the three div2 at 0.609 V (typ), 0.650 V (slow) and
0.615 V (fast), and the tailknee bench put the tail's knee, where its current
lies 1% below its saturation line, at 0.580, 0.615 and 0.565 V. The tails
stood only 29 to 50 mV above their knees, and the row div2_tail asks for 0.715 V
(`signoff sim signoff/azote.toml divchain --corner C`, extracted div2_iq,
schematic div2, runs build/tails/dc1_typ, dc1_slow and dc1_fast, and
tailknee runs build/tails/knee4_typ, knee4_slow and knee4_fast).

The replica resistor is halved (21.2 kOhm to 10.7 kOhm, 0.13 V at 12.5 uA),
which raises the clock common mode and the tail by 0.13 V. The table gives
the same bench after the change (runs build/tails/dc2_typ, dc2_slow and
dc2_fast). The tail current rises by about 1.3% as the tail leaves its knee,
and the div2_iq tank load read by iqdiv is unchanged (58.57 fF at typ).

| Corner | Smallest tail voltage | Largest forward Vbc | Smallest Vce | Power, each |
|---|---|---|---|---|
| typ | 0.747 V | 0.260 V | 0.457 V | 2.56 mW |
| slow | 0.788 V | 0.236 V | 0.422 V | 2.19 mW |
| fast | 0.755 V | 0.261 V | 0.509 V | 3.00 mW |
