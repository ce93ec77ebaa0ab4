# duty_det: level shift pair saturated

The first level shift took the third gain stage's outputs (2.29 V) straight
onto an npn pair whose collector fed an sg13_hv_pmos mirror. At balance the
1.2 V output node sat at 0.12 V in place of 0.45 V (operating point, schematic,
typical corner). The mirror diode needs about 1.1 V, so the collector sat near
1.43 V while the emitter sat at 1.53 V and the pair saturated.

Emitter followers now drop the pair's bases to 1.56 V, which puts its emitters
at 0.83 V and leaves 0.6 V across the conducting device. The output node sits
at 0.45 V at balance.

The other side of the pair had its collector on vcc and saw 1.67 V collector to
emitter, above the 1.6 V limit. It now has a matching diode-connected PMOS, and
the mirror PMOS were widened to 16 um so the conducting device's base-collector
junction stays below 0.45 V when the comparator is driven hard. The largest
collector-emitter voltage in the cell is now 1.31 V.
