# Loop: fb read 0.4% fast in the oscillator runs

## Failure

In the lock bench's first oscillator run at the typical corner (vctrl 0.451 V, band 18), the
tank counted 12.81505 GHz and fb 402.1615 MHz, where 32 tank cycles give 400.47 MHz. The run at
0.751 V read 0.45% fast in the same way (loop bench, typical corner, schematic, run
build/loop/typ0).

## Cause

The divider chain counts correctly. In the same run every stage halves its input exactly once
settled (tank 78.0 ps, div2_iq 156.1 ps, second divider 312.1 ps, third 624.2 ps), and the
11 ns oscillator run holds 31.866, 31.998 and 31.999 tank cycles in its three fb periods. The
measurement window was at fault. The tank was counted over 2.5 to 6 ns, while fb had only two
edges there, and the first of them (2.62 ns) is the chain's first output edge, still moved by
its start-up. One fb period that is 0.13 tank cycle short then reads as 0.42% of frequency.
The old check allowed 2.5%, or 0.8 tank cycle, so a start-up of 0.47 cycle, as seen at the slow
corner, could have hidden a miscount of one cycle.

## Fix

The bench now reads the division ratio as tank cycles between fb edges, from the tank edges'
interpolated index at each fb edge, so that both counts share one window. Only fb periods that
begin after 4 ns are judged, to within 0.25 tank cycle of 32, and the 11 ns runs must hold at
least one. The short gain runs have none, so their periods are logged and not judged. The
table gives the periods of the run near the lock point at each corner (loop bench, schematic).

| Corner | fb periods, in tank cycles | Judged | Run |
|---|---|---|---|
| typ | 31.866, 31.998, 31.999 | last two | build/loop/typ |
| slow | 32.495, 32.067 | last one | build/loop/slow2 |
| fast | 32.028, 31.998, 32.000 | last two | build/loop/fast |
