# vco: tail current short of the mirror ratio

The first tail mirror gave 2.6 mA where its 32:1 ratio called for 3.2 mA
(operating point, typical corner, bench current of 100 uA into ibias).

The tail devices' base current (about 4 uA at 27 C, 14 uA at 125 C) crossed
the 10.4 kOhm filter resistor between the reference and the tail bases. The
33 mV lost there came straight off the 0.2 V of emitter degeneration.

The filter resistor is now 540 ohm with 600 fF, and a fifth tail device
(Nx=4) raised the ratio to 36. The tail carries 3.40 mA at the typical corner
and 3.63 mA at the slow corner with the bias block feeding it (vco bench).
