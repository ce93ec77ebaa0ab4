# Loop: lock points well below the presets table

## Failure

The presets table gives band 18 at the typical corner a lock point of 0.5917 V. The lock bench
found 0.4136 V in the same band, 178 mV lower (loop bench, typical corner, schematic, run
build/loop/typ0). At the slow corner the table gives 0.5181 V in band 22 and the bench found
0.3307 V, 31 mV inside the control window (run build/loop/slow).

## Cause

The tuning tables come from the range bench's tank deck, which adds 10 fF of cparasitic on
each tank net (XWTP, XWTN) as top-level wiring. The loop's top level, circuit/pll.spice, has no
such load. Its tank nets carry the doubled 20 fF that vco and bank each place on them, and the
top level adds only the reference route's 5 fF. The loop is the truth, so the tables count the
tank wiring once more than the loop does.

A probe of the tables' own deck at the typical corner (band 18, tails from the bias block's
operating point, 16th to 48th crossing) measured the share of the gap that these loads make.
The table lists it against the loop's own oscillator run (probe run build/loop/probe, schematic).

| vctrl | Tables deck | Tables deck without XWTP, XWTN | Loop oscillator run |
|---|---|---|---|
| 0.45 V | 12.7449 GHz | 12.8104 GHz | 12.8150 GHz (at 0.451 V) |
| 0.75 V | 12.8644 GHz | 12.9328 GHz | 12.9360 GHz (at 0.751 V) |

The two loads account for 66 to 68 MHz of the 70 MHz gap. The rest, about 4 MHz or 10 mV of
vctrl, comes from the deck's sourced tails and its 20 fF stand-in loads on I and Q.

## Fix

The range and vco benches lost XWTP and XWTN, so every oscillator figure now sees the loop's own
tank load, and the tables and presets were made again with make tables (schematic). The new
presets give band 17 at 0.5803 V at typ, band 21 at 0.5143 V at slow and band 12 at 0.6428 V at
fast. On them the lock bench found 0.5703 V at typ, 10 mV from the preset (loop bench, typ,
schematic, run build/loop/typ3). The divider benches keep their 10 fF, because their drive was
fitted to give the tank swings that the range bench reads.
