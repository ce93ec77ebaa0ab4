# div2_iq: quadrature bench short of the tank's swing range

## Failure

The iqdiv bench drove div2_iq at 0.869 Vpp and 0.929 Vpp (1.804 mA and 1.929 mA), the spread of
band 18 over the three corners in the vco bench. The range bench reads 0.777 Vpp at band 0 and
1.080 Vpp at band 31 (both at slow), so the quadrature row did not see the smallest and largest
swing that the oscillator gives the divider.

## Fix

The tank drive is now 1.611 mA and 2.244 mA, the divchain bench's own currents, which give
0.775 Vpp and 1.077 Vpp at typ. The bench prints the tank swing of each run (tank_small_vpp,
tank_large_vpp) and the worse of the two runs for the quadrature and for every stress figure.

A sample of the old length took 35 to 44 s on this machine under load, close to half of the
1.5 minute budget of a loaded CI run, so each run was cut from 2.6 ns to 1.875 ns. Quadrature
and duty are read over output cycles 5 to 9 (from 0.6 ns) instead of 9 to 13. The levels,
stress figures, supply power and input load are read over the last four output cycles (1.25 ns
to 1.875 ns) instead of 1.975 ns to 2.6 ns, and power and input load now cover 8 input cycles
instead of 16.

## Settling check

The worst typical sample (sample 9) was run for 8 ns at both drives, with the I-to-Q phase read
over four output cycles from several start points (schematic, typ, run build/iqdiv3/settle_typ9).
The table gives the phase against the first output edge read.

| First edge | Phase at 1.611 mA | Phase at 2.244 mA |
|---|---|---|
| 0.29 ns (cycle 3) | 90.645 deg | 90.724 deg |
| 0.60 ns (cycle 5) | 90.607 deg | 90.691 deg |
| 1.23 ns (cycle 9) | 90.588 deg | 90.681 deg |
| 2.47 ns (cycle 17) | 90.593 deg | 90.689 deg |
| 6.23 ns (cycle 41) | 90.603 deg | 90.706 deg |

From cycle 5 the phase stays within 0.02 deg of the reading at 6.2 ns. The same sample was also
run as the whole deck at each length (schematic, typ, run build/iqdiv3/cmp). The table compares
the two decks.

| Figure | 2.6 ns deck | 1.875 ns deck |
|---|---|---|
| quad_small_deg | 0.588 | 0.607 |
| quad_large_deg | 0.681 | 0.691 |
| tank_small_vpp | 0.7753 | 0.7750 |
| tank_large_vpp | 1.0773 | 1.0771 |
| iq_vbc_max_v | 0.2446 | 0.2458 |
| iq_vce_min_v | 0.5324 | 0.5316 |
| div2_vce_min_v | 0.4541 | 0.4534 |
| ngspice CPU | 38.7 s | 25.5 s |

The quadrature agrees within 0.02 deg and every stress figure within 3 mV.

## Tank wiring

The range and vco benches lost their 10 fF of tank wiring (XWTP, XWTN) because the loop's top
level does not carry it. In this bench the tank is forced at 12.8 GHz, so the capacitance only
sets how much swing a given drive current gives. With the wiring the tank lies nearer resonance
at 12.8 GHz, and the drive currents were fitted with it in place, so it is kept. Without it the
same sample read 0.768 Vpp and 1.065 Vpp, about 1% less, and a quadrature 0.003 deg different
(schematic, typ, run build/iqdiv3/cmp, deck nowire.sp).

The range bench without the wiring reads 0.779 to 1.092 Vpp at slow (schematic, run
build/iqdiv3/range_slow), against 0.777 to 1.080 Vpp with it. The largest swing that both
divider benches drive is therefore about 1.5% below the range bench's present figure. Over the
0.3 V between the two drives the I-to-Q phase moved by at most 0.36 deg in any sample (slow,
sample 8), so the missing 15 mV is worth about 0.02 deg if the change is linear.

## Results

The table gives the worst of ten mismatch samples at each corner (iqdiv bench, schematic). The
CPU time is the user time of the whole signoff call divided by ten, on this machine while four
to five other simulations ran.

| Corner | Tank swing (Vpp) | Quadrature, small swing | Quadrature, large swing | quad_error_deg | CPU a sample | Run |
|---|---|---|---|---|---|---|
| typ | 0.774, 1.076 | 0.607 deg (sample 9) | 0.691 deg (sample 9) | 0.691 deg (sample 9) | 29.3 s | build/iqdiv3/typ |
| slow | 0.761, 1.062 | 0.801 deg (sample 5) | 0.904 deg (sample 9) | 0.904 deg (sample 9) | 32.2 s | build/iqdiv3/slow |
| fast | 0.768, 1.067 | 0.479 deg (sample 6) | 0.460 deg (sample 9) | 0.479 deg (sample 6) | 32.1 s | build/iqdiv3/fast |

The tank swings are the least over the ten samples. Every corner meets the 2 deg limit. With
the band 18 drive the worst figures were 0.633, 0.849 and 0.459 deg. A run of two typical samples
took 28.9 s a sample (run build/iqdiv3/typ_s2).

The table gives the worst stress figures over the ten samples and both swings.

| Corner | div2_iq Vbc max (V) | div2_iq Vce min (V) | div2_iq Vce max (V) | div2 Vbc max (V) | div2 Vce min (V) | div2 Vce max (V) |
|---|---|---|---|---|---|---|
| typ | 0.258 | 0.523 | 1.121 | 0.271 | 0.440 | 1.194 |
| slow | 0.209 | 0.436 | 1.020 | 0.262 | 0.382 | 1.081 |
| fast | 0.287 | 0.574 | 1.203 | 0.277 | 0.495 | 1.263 |

These figures are printed only. The stress rows read the divchain bench. The bench's time-out of
5 minutes is kept, as it is more than twice the CPU time of a sample in a loaded run.
