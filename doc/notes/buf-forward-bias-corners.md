# cml_buf: input and output pairs forward biased

The first buffer dropped 0.1 V in a common resistor (170 ohm at 0.6 mA) and
0.3 V in its 500 ohm first-stage loads, and hung its output loads from a common
75 ohm that dropped 0.165 V. Worked by hand from the netlist's resistors and
currents (not simulated), the output pair saw 0.31 V of forward base-collector
bias at the bottom of its swing, and the input pair 0.43 V once div2_iq drives
its bases up to vcc + 25 mV (divider probe, schematic, typical corner). The
PTAT tails grew both drops at the slow corner.

Both drops were above the 0.3 V rule for the same reason: the output pair's
bases sit at the top of the first stage, and the input pair's collectors at its
bottom, so any common drop helps one pair and hurts the other.

The tails now come from ibufi and ibufq, a reference over rppd, into rppd loads,
so every drop holds over the corners. The first stage drops 35 mV in a 50 ohm
common resistor and swings 0.18 V in 300 ohm loads, and the output loads hang
from vcc with no common drop. The output tail went from 2.2 mA to 2.0 mA with
120 ohm loads, which keeps the 0.24 V swing and both buffers within 15 mW.

The table gives the results of the buffer bench (schematic, nominal devices,
both buffers).

| Corner | Largest forward Vbc | Vce range | Both buffers |
|---|---|---|---|
| typical | 0.22 V | 0.61 to 1.42 V | 13.8 mW |
| slow | 0.23 V | 0.49 to 1.37 V | 11.0 mW |
| fast | 0.23 V | 0.65 to 1.50 V | 16.2 mW |

The smaller first-stage swing costs output swing at the slow corner, where the
trimmed outputs reach 315 mV peak-to-peak differential against the 0.4 V of the
interface. That stays open.
