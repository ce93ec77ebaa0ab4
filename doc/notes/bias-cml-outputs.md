# bias: CML tail currents grew with temperature

The CML outputs of the bias block (iiq, idiv4, idiv8, idummy, icmos, ibufi,
ibufq) were PTAT, 77 uA at -40 C and 132 uA at 125 C (temperature sweep of
the bias block, schematic, typical process). Every CML block turns its tail
current into a swing across rppd loads, so the swing grew with temperature
and with the resistor corner together, and the dividers saturated at the slow
corner.

Each CML output now adds 32.5 uA of the PTAT mirror to 66.5 uA of the Vbe
over rppd mirror, like icp but with a little less PTAT. Both parts scale as
1/rppd, and the mix is the one whose product with an rppd resistor is flat in
temperature, since that product is the swing. ivco stays PTAT for the
oscillator. The table gives every output into its consumer's input device
(bias bench, schematic).

| Output | typ | slow | fast |
|---|---|---|---|
| ivco | 99.7 uA | 119.8 uA | 85.6 uA |
| iiq, idiv4, idiv8, idummy | 99.5 uA | 89.7 uA | 110.7 uA |
| icmos | 99.6 uA | 89.8 uA | 110.8 uA |
| ibufi, ibufq | 99.5 uA | 89.7 uA | 110.7 uA |
| icp | 100.5 uA | 91.6 uA | 111.0 uA |
| ivtune | 25.1 uA | 22.9 uA | 27.7 uA |

The swing that a CML output sets in an rppd load drifts by -40 ppm/K at the
typical corner and by -21 to -53 ppm/K at the other two, less than 1% over
the temperature range. The block draws 2.54 mW at the typical corner.
