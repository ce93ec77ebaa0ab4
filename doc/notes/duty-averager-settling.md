# duty_det: averager settled four times slower than designed

The averager was drawn as two 2.5 ns RC sections of equal impedance (10 kohm
and 0.25 pF each). From the full-scale start of a trial it still read -9 mV at
30 ns, about 1.2% of duty, where 0.1 mV was intended (one detector on a 50%
input, schematic, typical corner). The effective time constant was near 8 ns.

Three things slowed it: an equal-impedance ladder puts its slow pole at 2.6 RC,
the 3 kohm load of the pair that then drove it added to the first resistor,
and the first comparator pair adds about 35 fF to the second capacitor.

The second section now has twice the resistance of the first (12 kohm into
65 fF plus the comparator input, against 6 kohm into 0.2 pF), and both poles
sit near 1.2 ns. A full-scale step now settles to 1 mV in 17 ns, inside the
20 ns that a trial gives it.

The 17 ns figure was read from the averager's output directly, and that output carries about
1.4 mVpp of 6.4 GHz ripple, which reached the 1 mV band late at fast. Settling is now judged on
the mean over one input period, in 0.25 ns steps. A full-scale step settles to 1 mV in 10.9 ns
at typ, 12.7 ns at slow and 9.7 ns at fast (dutydet bench, schematic).
