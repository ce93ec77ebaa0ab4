# div2_iq: bias devices near the 1.6 V collector-emitter limit

The beta helper of the tail reference had its collector on vcc and its
emitter at 0.99 V, so it saw 1.52 V collector-emitter at 2.5 V and would see
1.64 V at 2.625 V (divchain bench, schematic, typical corner). At the fast
corner the reference devices saw 1.59 V, because their collectors sit two
base-emitter drops above their emitters and both drops grow when cold.

The helper collector now hangs from 20 kOhm (0.5 V drop) and a 3 kOhm resistor
sits between ibias and the reference collectors (0.3 V drop). The highest
collector-emitter voltage of any HBT in the chain is now 1.19 V at the typical
corner and 1.39 V at the fast corner.
