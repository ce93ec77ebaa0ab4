# bank: range top at slow too close to the reference range

## Failure

The top of the range at slow was 13.225 GHz against the 13.1008 GHz that the highest reference
needs, a margin of 0.95% of frequency. That is about 18 fF a side of tank capacitance, while
the tank wiring, which is not drawn yet, is estimated at 20 fF. The rows range_margin_low and
range_margin_high now ask for at least 2% at each end at every corner, the lowest frequency
counted against 12.4992 GHz and the highest against 13.1008 GHz.

## Fix

The binding ends are the top at slow and the bottom at fast, which already had 2.40%. The
tuning ratio was therefore widened with the bottom held in place. The bank's unit went from
18.4 fF to 19.4 fF a side (bit widths 3.99, 7.25, 13.77, 26.81 and 52.89 um to 4.17, 7.60,
14.48, 28.23 and 55.72 um) with the switches unchanged, and the fixed differential capacitor
from 215 fF to 199 fF (11.9 um to 11.46 um square). An AC run of the bank alone at 12.8 GHz
gave a full scale of 344 fF a side against 320 fF at typ, with code 0 unchanged at 1039 fF. The
varactor is unchanged.

## Results

The tables give the range bench before and after the change (schematic, div2_iq extracted,
runs build/range/before_CORNER and build/range/a_CORNER). The range ends are counted at the
divided output, and each margin is given as low end, high end.

| Corner | Range before (GHz) | Margins before | Range after (GHz) | Margins after |
|--------|--------------------|----------------|-------------------|---------------|
| typ    | 11.620 to 13.747   | 7.03%, 4.93%   | 11.619 to 13.941  | 7.04%, 6.41%  |
| slow   | 11.098 to 13.225   | 11.21%, 0.95%  | 11.097 to 13.419  | 11.22%, 2.43% |
| fast   | 12.199 to 14.315   | 2.40%, 9.27%   | 12.199 to 14.507  | 2.41%, 10.74% |

The band step grew by about 9%, so the least span fell with it. Kvco is that of band 16 across
the 0.3 V to 0.9 V window, and rose by 1.3% to 1.6%.

| Corner | Least overlap     | Least span (steps) | Band step at band 16 (MHz) | Kvco (MHz/V)   |
|--------|-------------------|--------------------|----------------------------|----------------|
| typ    | 216.0% to 193.2%  | 3.14 to 2.91       | 64.3 to 70.0               | 378.0 to 383.3 |
| slow   | 185.5% to 164.9%  | 2.83 to 2.63       | 65.2 to 70.9               | 348.8 to 354.4 |
| fast   | 253.7% to 228.5%  | 3.51 to 3.26       | 63.2 to 69.0               | 393.3 to 398.4 |

The smallest and largest tank swing became 0.756 and 1.032 Vpp (band 0 and band 31, both at
slow), against 0.768 and 1.024 Vpp before. The tank drives of the iqdiv and divchain benches
went from 1.596 and 2.134 mA to 1.573 and 2.150 mA, which read 0.755 and 1.032 Vpp in the
divchain bench at typ (run build/range/divchain_typ, div2_iq extracted), where the division ratio was 32 and every
stress row was met. The iqdiv bench at typ read 0.754 to 1.033 Vpp over its 10 samples and a
worst quadrature error of 0.788 deg (run build/range/iqdiv_typ, div2_iq extracted). The highest
fb frequency in the tables is now 453 MHz (band 31 at 0.9 V, fast), still inside the 500 MHz
at which the logic is timed.

The tuning tables and presets were made again with make tables (schematic, div2_iq extracted,
runs build/tables/CORNER). The presets are band 18 at 0.631 V for typ, band 21 at 0.666 V for
slow and band 14 at 0.587 V for fast, with a Kvco of 397, 389 and 401 MHz/V at the lock points
against 400, 395 and 401 MHz/V before. The logic bench read 0 failures and 0 unknown outputs
with the new tables (run build/range/logic).

The model bench with the new tables met every row but the lock time, which reads 73.0 us at
every corner as before (runs build/range/model_CORNER, schematic, div2_iq extracted). The table
gives its figures.

| Corner | Bandwidth (MHz) | Peaking   | Jitter   | Table gap    |
|--------|-----------------|-----------|----------|--------------|
| typ    | 6.430 to 7.779  | 0.757 dB  | 0.429 ps | 0.027 steps  |
| slow   | 6.333 to 7.594  | 1.034 dB  | 0.614 ps | 0.023 steps  |
| fast   | 6.524 to 7.946  | 0.727 dB  | 0.447 ps | 0.038 steps  |

The whole transistor loop locked at every corner from the new presets (loop bench, runs
build/range/loop_CORNER, schematic, div2_iq extracted), with every row of the bench met.

| Corner | Start skew | Residual skew | C1 change | Model agreement | Power   |
|--------|------------|---------------|-----------|-----------------|---------|
| typ    | 129.3 ps   | 18.1 ps       | 0.51 mV   | 11.6%           | 45.5 mW |
| slow   | 130.7 ps   | 6.7 ps        | 0.38 mV   | 10.4%           | 39.9 mW |
| fast   | 129.9 ps   | 18.3 ps       | 0.81 mV   | 9.8%            | 51.8 mW |
