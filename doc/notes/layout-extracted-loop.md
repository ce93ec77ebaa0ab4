# layout: the extracted I/Q divider in the whole loop

Every bench of signoff/azote.toml now simulates div2_iq as Magic's extraction of the drawn GDS
(build/layout/div2_iq.pex.spice, fingers merged), given by a [[cell]] entry with layout and
extracted. The other blocks are still schematics. circuit/div2_iq.spice lost its 17 estimated wire
loads and is the schematic that LVS compares against directly, so the Makefile no longer writes a
copy without them. `make build && signoff run signoff/div2_iq.toml --only drc,lvs,pex` still passes
(116 devices and 9 ports match, 18,406 um2).

## Loads kept outside the cell

The 3 fF on each of ip, in, qp and qn at the top level of div2_iq stood for the routes to the
buffers and the next dividers, which lie outside the drawn cell. They are now placed wherever
div2_iq is instantiated: circuit/pll.spice, bench/vco_tb.spice, bench/range.py, bench/iqdiv.spice,
bench/div_tb.spice and the tank, chain and held-edge decks of bench/pll.py. The benches that
already carried their own 10 fF routes or 20 fF next-stage estimates keep them, so every bench sees
the same outside load as before. The clock routes need nothing new, because vco and bank carry the
doubled tank wiring and ckp and ckn lie inside the drawn cell. bench/loop.py places no div2_iq of
its own and takes circuit/pll.spice.

## Results

Each figure below is from one `signoff sim signoff/azote.toml BENCH --corner C -j 1` run in the
named folder of build/, with div2_iq extracted and every other block a schematic (model figures
from the phase-domain model fed by those runs). The figures before are those of the schematic
divider, from the committed tables, the CI run named in README and, for the divchain rows, the
note on the divider chain's tank swing.

| Figure | Before | After | Run |
|---|---|---|---|
| Tuning range, typ | 11.748 to 13.961 GHz | 11.686 to 13.853 GHz | tables/typ |
| Tuning range, slow | 11.213 to 13.410 GHz | 11.161 to 13.317 GHz | tables/slow |
| Tuning range, fast | 12.327 to 14.534 GHz | 12.257 to 14.415 GHz | tables/fast |
| Preset, typ | band 17 at 0.5803 V | band 18 at 0.6367 V | tables/typ |
| Preset, slow | band 21 at 0.5143 V | band 22 at 0.5384 V | tables/slow |
| Preset, fast | band 12 at 0.6428 V | band 14 at 0.5589 V | tables/fast |
| Range bench, typ | 11.75 to 13.96 GHz | 11.685 to 13.855 GHz | integ/range_typ |
| Quadrature, 10 samples | 0.77 deg | 0.761 deg | integ/iqdiv_typ_s10 |
| Quadrature, 2 samples | not run | 0.130 deg | integ/iqdiv_typ |
| Quadrature, 2 samples, div2_iq.toml | not run | 0.130 deg | integ/div2_iq_iqdiv_typ |
| div2_iq Vbc max | 0.244 V | 0.230 V | integ/divchain_typ |
| div2_iq Vce min, max | 0.535, 1.110 V | 0.526, 1.081 V | integ/divchain_typ |
| Bandwidth | 6.41 to 8.73 MHz | 6.69 to 8.49 MHz | integ/model_typ |
| Peaking | 0.74 dB | 0.75 dB | integ/model_typ |
| Jitter, an estimate | 0.829 ps | 0.792 ps | integ/model_typ |
| Feedback dividers' share | 0.77 ps | 0.726 ps | integ/model_typ |
| Start skew | 132.2 ps | 125.8 ps | integ/loop_typ_presets |
| Lock skew, last 16 cycles | 18.6 ps | 18.2 ps | integ/loop_typ_presets |
| C1 change, last 16 cycles | 0.52 mV | 0.51 mV | integ/loop_typ_presets |
| Model against transistors | 10.7% | 11.27% | integ/loop_typ_presets |
| Power, buffers included | 45.3 mW | 45.33 mW | integ/loop_typ_presets |
| Logic bench | 0 failures | 0 failures | integ/logic |

The model bench was also run at slow and fast on the new tables, because the jitter at slow and
the highest bandwidth at fast had the least margin.

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| Bandwidth | 5.23 to 7.85 MHz | 5.11 to 7.83 MHz | 6.35 to 9.78 MHz | 5.95 to 10.10 MHz |
| Peaking | 0.96 dB | 1.01 dB | 0.73 dB | 0.78 dB |
| Jitter, an estimate | 1.448 ps | 1.496 ps | 0.688 ps | 0.706 ps |
| Feedback dividers' share | 1.382 ps | 1.433 ps | 0.641 ps | 0.660 ps |
| Reference spur | -81.7 dBc | -82.3 dBc | -78.2 dBc | -77.8 dBc |
| Run, bench CPU | | integ/model_slow, 504 s | | integ/model_fast, 586 s |

The loop bench at slow and fast on the new presets (band 22 at 0.526 V and band 14 at 0.548 V
from its own oscillator runs) meets every row.

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| Start skew | 133.4 ps | 129.3 ps | 128.4 ps | 132.7 ps |
| Lock skew, last 16 cycles | 6.0 ps | 7.6 ps | 19.0 ps | 18.4 ps |
| C1 change, last 16 cycles | 0.38 mV | 0.35 mV | 0.80 mV | 0.66 mV |
| Model against transistors | 9.6% | 10.02% | 10.5% | 8.74% |
| Power, buffers included | 39.8 mW | 39.78 mW | 51.5 mW | 51.53 mW |
| Run, ngspice CPU | | integ/loop_slow, 987 s | | integ/loop_fast, 1142 s |

The tank runs about 0.5 to 0.8% lower at every corner. The drawn clock nets carry 15.4 fF each
against the 3 fF estimate, and the coupling capacitors pass most of it to the tank. Every
preset therefore moved up by one or two bands. The range rows keep their margins (the slow
corner's highest frequency is 13.317 GHz against at least 13.1008 GHz).

On the new presets the loop locks at 0.629 V in band 18 (transistor oscillator runs of the loop
bench). It was also run on the old presets (integ/loop_typ, band 17), where it locked at 0.780 V
with a lock skew of 17.4 ps and a step error of 12.45%. Those figures pass, but they belong to a
lock point far from mid window, so the presets were renewed first.

The runs took the following CPU time, one ngspice process each, with five or six running side by
side. Where ngspice printed no CPU time the wall time is given.

| Run | Bench, corner, samples | CPU |
|---|---|---|
| tables/typ, slow, fast | tables, each corner | 605, 639, 639 s |
| integ/range_typ | range, typ | 162 s |
| integ/iqdiv_typ | iqdiv, typ, 2 samples | 54 s wall |
| integ/iqdiv_typ_s10 | iqdiv, typ, 10 samples | 260 s wall |
| integ/divchain_typ | divchain, typ | 102 s wall |
| integ/vco_typ | vco, typ | 51 s |
| integ/model_typ | model, typ | 435 s |
| integ/loop_typ_presets | loop, typ, new presets | 1020 s |
| integ/loop_typ | loop, typ, old presets | 886 s |
| integ/logic | logic, new tables | 95 s |

The vco bench gives 12.784 GHz in band 18 at 0.6 V (integ/vco_typ), which no earlier run gives
for comparison.

## What broke

The highest loop bandwidth at fast is 10.10 MHz, against at most 10 MHz, so the row bandwidth_high
now fails (integ/model_fast). The worst lock point is band 11 at 408.27 MHz and 0.900 V, pump code 4
with the third pump seed (145.9 uA), where the tank runs give a Kvco of 504 MHz/V. The added clock
capacitance lowers the Kvco across the middle of the window by about 2.5% (385 against 395 MHz/V
between 0.4 and 0.7 V in band 11 of the fast tables), so the gain calibration, which measures the
counts at 0.45 V and 0.75 V, now picks code 4 for band 11 at 408.27 MHz where it picked code 3 (the
model package's calibrated_code applied to the old and new fast tables, a check without simulation).
Code 4 gives 5.3% more pump current, and at 0.9 V, where the varactor gain is highest, the bandwidth
passes 10 MHz. The varactors were redesigned, as the section on the repair below gives. The jitter at slow is still
met, but with 0.3% of margin (1.496 ps, worst lock point band 29 at 0.648 V), and the dividers'
edges give most of it as before.

The move also needed the following changes:

- tests/test_pll.py asserted that the tank deck of bench/pll.py holds no cparasitic at all. It
  now asserts exactly the four 3 fF output routes.
- The tables, the presets and the run logs of the model and loop benches called every netlist
  a schematic. bench/tables.py, bench/pll.py and bench/loop.py now read the titles that signoff
  writes above an extracted cell and name div2_iq as extracted. The typ model and loop runs
  above were started before that change, so their figure labels still say schematic. The slow
  and fast runs carry the new labels.
- Nothing broke in the held-edge noise decks of the model bench. They list a cell's inner nets
  from the netlist that signoff hands over, so the flat extraction's names (xmaster_sense and
  the floating net_ stubs) were saved and set as nodesets like any other (edge_4, 20 s).
- The loop bench fitted its behavioural divider to the extracted one without a change.

## Repair

Two blocks were changed. The varactors now have six sections on taps 0.2 V apart above a
threshold replica, which holds Kvco within 12% across the window at every corner (see the note on
Kvco ripple and the highest loop bandwidth at fast). The tables and presets were made again
(typ band 20 at 0.5352 V, slow band 23 at 0.5856 V, fast band 15 at 0.5918 V). The cml2cmos
converter has four times the gate area in its first two stages, which halves its held edge's
jitter (see the note on the converter's edge jitter at the slow corner). The loop's gain runs
were lengthened by 1 ns (see the note on a gain run with a single fb edge at slow).

The table gives the figures after both changes. Each is from one `signoff sim` run of the named
bench and corner in the named folder of build/, schematic with div2_iq extracted (model figures
from the phase-domain model fed by those runs).

| Figure | typ | slow | fast | Runs |
|---|---|---|---|---|
| Bandwidth | 6.47 to 7.73 MHz | 6.35 to 7.59 MHz | 6.53 to 7.90 MHz | v7/model_C |
| Peaking | 0.75 dB | 1.03 dB | 0.73 dB | v7/model_C |
| Loop gain, of the target | 0.89 to 1.07 | 0.78 to 0.97 | 1.00 to 1.21 | v7/model_C |
| Jitter, an estimate | 0.430 ps | 0.613 ps | 0.446 ps | v7/model_C |
| Lock skew, last 16 cycles | 16.1 ps | 7.5 ps | 18.6 ps | v7/loop_C, v8/loop_slow |
| Model against transistors | 9.85% | 10.1% | 9.73% | v7/loop_C, v8/loop_slow |
| Power, buffers included | 45.51 mW | 39.92 mW | 51.84 mW | v7/loop_C, v8/loop_slow |
| div2_iq Vce min, max | 0.528, 1.081 V | 0.464, 0.981 V | 0.572, 1.157 V | v7/divchain_C |
| Quadrature, 2 samples | 0.124 deg | | | v6/iqdiv_typ |
| Logic bench | 0 failures | | | v6/logic |

The slow loop run on the new converter stopped in its first gain run (v7/loop_slow), and was run
again with the longer gain runs (v8/loop_slow). The range bench on the new converter gives
11.620 to 13.747 GHz at typ, 13.225 GHz at the top of slow and 12.199 GHz at the bottom of fast
(v8/range_C).

## What is left

- The datasheet, the README and the layout description need the figures of a whole CI run on
  this revision.
- signoff labels a row "met on the schematic" while any cell of its bench is a schematic, so
  the rows above do not say that div2_iq was extracted. The netlists in each run folder do
  (cells.spice begins with "div2_iq, extracted by the project").
