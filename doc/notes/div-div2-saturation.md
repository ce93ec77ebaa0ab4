# div2: data and hold pairs saturated at the slow corner

At the slow corner (ss, 2.375 V, 125 C) the data and hold pairs of div2 ran
at 0.68 to 0.75 V of forward base-collector bias (divider-chain bench,
schematic). The first cut had 0.5 mA of PTAT tail current into 1.1 kOhm rppd
loads, 0.55 V of current times resistance at the typical corner, which grew
with both the temperature and the resistor corner. Each hold pair sees the
whole single-ended swing of its latch as forward bias.

The tail is now an sg13_hv_nmos that copies five times the bias block's
PTAT plus Vbe over rppd current, into 440 ohm rppd loads, so the swing is
0.22 V at every corner. The clock common mode is a replica of the data level
(vcc less 0.28 V across rppd, less a follower's drop) in place of a 0.6 vcc
divider.

The swing was set twice before. At 520 ohm the iqdiv bench read 0.299 V of
forward bias at the typical corner, and at 480 ohm the divchain bench read
0.280 V at the fast corner. The slaves' inner outputs carry little load, so
they overshoot the current times resistance by about 30 mV. The table gives
the worst of the three div2 in the chain at the smallest and largest tank
swing (divchain bench, schematic).

| Corner | Largest forward Vbc | Smallest Vce | Largest Vce | Power, each |
|---|---|---|---|---|
| typ | 0.253 V | 0.460 V | 1.140 V | 2.52 mW |
| slow | 0.240 V | 0.411 V | 1.043 V | 2.16 mW |
| fast | 0.259 V | 0.513 V | 1.215 V | 2.96 mW |
