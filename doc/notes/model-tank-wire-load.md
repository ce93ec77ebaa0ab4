# model: tank wire load that the loop does not carry

## Failure

The model's tank decks, like the range bench, placed 10 fF of cparasitic on each tank net.
The loop's top level (circuit/pll.spice) adds no load on tankp and tankn, because the vco and
the bank each carry 20 fF on both nets already. Band 18 at 0.6 V read 12.8019 GHz with the
extra load (a run held at that level) and 12.8694 GHz without it (model bench, typ,
schematic, run build/model/typ). The shift is 67.5 MHz, or 1.08 band steps of 62.6 MHz.

## Fix

The tank decks now carry the loads of the loop's top level, so the extra 10 fF is gone. The
I/Q outputs keep the range bench's estimate of 20 fF for the next stages' inputs. Band 18 then
reads 12.8089 GHz at 0.45 V, and the loop bench's transistor oscillator run of the whole loop
reads 12.8151 GHz at 0.451 V (loop bench, typ, schematic, run build/model/loop_typ), 0.1 band
step apart.

## Tables

The committed tables bench/tables/osc_*.json came from the range bench with its 10 fF and lay
about one band step below the loop, so oscillator_table_gap read 1.18, 1.31 and 1.05 band steps
at typ, slow and fast. The range and vco benches lost the extra load as well, and the tables and
presets were made again (make tables, schematic). The row then read 0.037 band steps at typ
(model bench, schematic, run build/lead/model_typ). The new presets give band 17 at typ, 21 at
slow and 12 at fast, each locking within 86 mV of 0.6 V.
