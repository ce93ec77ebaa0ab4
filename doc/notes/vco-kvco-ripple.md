# vco: Kvco ripple and the highest loop bandwidth at fast

## Failure

With the extracted divider in the loop, the model gave a highest bandwidth of 10.10 MHz at fast
against at most 10 MHz (band 11, 0.900 V, Kvco 504 MHz/V, model bench, run
build/integ/model_fast). The gain calibration measures Kvco between 0.45 V and 0.75 V, and at
fast the slope near 0.9 V was about 30% above that, far beyond the 10% that the loop gain budget
of the architecture allows between the counting points and the lock point. At slow the slope fell
near 0.9 V instead (280 MHz/V in band 24), which set the lowest bandwidth.

## Cause

The three varactor sections sat on taps 0.35 V apart from a resistor ladder across vcc. Each
section turns on within about 0.3 V when cold and over a wider span when hot, so at fast Kvco
rose and fell between sections, and the taps moved with the supply but not with the varactors'
threshold. The vco bench (0.1 V slopes at band 18, schematic) read the following on the committed
schematic.

| Corner | 0.3 V (MHz/V) | 0.6 V (MHz/V) | 0.9 V (MHz/V) |
|--------|---------------|---------------|---------------|
| typ    | 383           | 380           | 419           |
| slow   | 363           | 370           | 313           |
| fast   | 363           | 374           | 482           |

Two changes were tried first, each with the same deck at the three corners.

- Fixed taps at 1.05, 1.42 and 1.75 V (ideal sources in a copy of the schematic) gave 423, 405
  and 507 MHz/V at fast, so the supply was not the main cause.
- The bottom ladder resistor replaced by a diode-connected sg13_hv_nmos (2 um by 1 um), so that
  every tap follows the threshold, gave 443, 359 and 435 MHz/V at fast. A copy of the vco deck
  with 15 levels from 0.25 V to 0.95 V showed two peaks near 0.38 V and 0.78 V and a valley near
  0.55 V, 1.45 to 1 at fast, because the sections turn on more sharply than their spacing.

## Fix

Six sections of 9.2 um each sit on taps 0.2 V apart, from 0.925 V to 1.925 V at typ, above a
threshold replica (sg13_hv_nmos, 4 um by 1 um, at the ladder's 20 uA). The total width for each
volt of tap spacing is unchanged. The 15-level copy of the deck gives the following slopes, each
over 0.05 V, at band 18.

| Corner | Lowest in 0.3 V to 0.9 V (MHz/V) | Highest (MHz/V) | Highest over lowest |
|--------|----------------------------------|-----------------|---------------------|
| typ    | 373                              | 393             | 1.05                |
| slow   | 332                              | 371             | 1.12                |
| fast   | 383                              | 420             | 1.10                |

The top section is mostly on inside the window, so the tank runs about 0.6% lower. The range
bench gives 11.620 to 13.747 GHz at typ and 13.223 GHz at the top of slow, against at least
13.1008 GHz, with at least 2.83 band steps of span in every band (runs build/v6/range_typ,
range_slow and range_fast, schematic with the extracted divider). The smallest and largest tank
swings became 0.768 and 1.024 Vpp (band 0 and band 31, both at slow), so the divider benches'
tank drives follow them (1.596 mA and 2.134 mA).
