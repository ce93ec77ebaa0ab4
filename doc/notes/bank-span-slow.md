# bank: varactor span short of 2.5 band steps at the slow corner

With the current div2_iq and bias block on the tank, band 30 tuned over
259.5 MHz against a 109.9 MHz step to band 31 at the slow corner, 2.36 band
steps where the specification's varactor_span row asks for 2.5 (range bench,
schematic). The typical and fast corners gave 2.83 and 3.02.

Kvco at 125 C is 12% below typical (343.6 against 390.3 MHz/V across the window
at band 16), and the step into band 31 stands 6% above the cube law that the
other steps follow at that corner. The bank, however, covered 11.0 to 13.55 GHz
at slow and 12.11 to 14.64 GHz at fast, far more than the 12.4992 to
13.1008 GHz that each corner must reach, because the corners move the tank by
about 4.5% against the 10% allowed for in the plan.

The unit capacitor of each bit went from 20.9 fF to 18.4 fF a side, with the
4.4 fF parasitic allowance kept, and the fixed capacitor from 195 fF to 215 fF
to keep the range centred. Kvco is unchanged. The table gives the range bench
figures after the change (schematic).

| Corner | Range at the divided output | Least span   | Least overlap |
|--------|-----------------------------|--------------|---------------|
| typ    | 11.696 to 13.877 GHz        | 3.36 steps   | 238.1%        |
| slow   | 11.169 to 13.328 GHz        | 2.76 steps   | 177.7%        |
| fast   | 12.275 to 14.451 GHz        | 3.68 steps   | 270.9%        |

The margin at the range ends is now 227 MHz at the top (slow) and 225 MHz at
the bottom (fast).
