# div2_iq: pairs saturated at the slow corner

At the slow corner (ss, 2.375 V, 125 C) the first-cut div2_iq ran its pairs
at 0.10 to 0.21 V collector to emitter, and at the fast corner its I output
swung only 0.198 V peak (divider-chain bench, schematic). Over the whole
chain the same bench read 0.62 V of forward base-collector bias and 0.10 V
collector to emitter even at the typical corner.

The tails copied a PTAT current into rppd loads, so the swing followed both
the temperature and the resistor corner and grew about 1.4 times from typical
to slow. The loads were also sized for 0.85 V of current times resistance, so
that the 6.4 GHz outputs still reached 0.25 V peak through their 100 fF. A
hold pair sees the whole single-ended swing of its latch as forward
base-collector bias, and the clock common mode came from a divider of vcc
that did not follow the base-emitter drops. At the fast corner three stacked
drops of 0.88 V left no room on 2.625 V for the HBT tail.

The divider was changed in four ways:

- ibias is now PTAT plus Vbe over rppd from the bias block, and an
  sg13_hv_nmos mirror copies it 14 times into each latch, so the swing is a
  fixed 1.4 mA into 172 ohm (0.24 V) at every corner.
- The NMOS tail frees the third base-emitter drop.
- The clock common mode is a replica of the data level, vcc less 0.28 V across
  rppd and less the drop of a follower, so the clock pair tracks its sense
  node.
- The coupling capacitors went from 200 fF to 320 fF a side. This restores
  most of the tank load that the smaller clock currents took away.

A first setting of 186 ohm (0.26 V) read 0.275 V of forward bias at the fast
corner, which left too little margin, so the loads were cut to 172 ohm. The
table gives the worst of the smallest and largest tank swing (divchain bench,
schematic).

| Corner | Largest forward Vbc | Smallest Vce | Largest Vce | I swing, peak | Power |
|---|---|---|---|---|---|
| typ | 0.238 V | 0.539 V | 1.106 V | 0.148 V | 7.27 mW |
| slow | 0.189 V | 0.453 V | 1.008 V | 0.127 V | 6.25 mW |
| fast | 0.266 V | 0.592 V | 1.183 V | 0.158 V | 8.52 mW |

The I and Q outputs now swing about 0.15 V peak single-ended (0.3 V peak
differential), since a hold pair cannot see more within the 0.3 V rule. The
power at the typical corner is now within the 8 mW of the budget, down from
9.9 mW.

The load on each tank side stays within 1.4 fF of the first cut. The table
compares the two dividers in the same bench at its smallest tank swing
(iqdiv bench, schematic, no mismatch).

| Corner | Input capacitance, first cut | Input capacitance, now | Parallel resistance, now |
|---|---|---|---|
| typ | 47.8 fF | 46.3 fF | 7.8 kOhm |
| slow | 54.3 fF | 54.1 fF | 3.9 kOhm |
| fast | 41.1 fF | 40.0 fF | 7.5 kOhm |
