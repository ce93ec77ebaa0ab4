# Azote-Quad

Azote-Quad is an integer-N charge-pump PLL on IHP SG13G2 that clocks the receiver of a four-lane
12.8 Gb/s serial link. An npn13G2 LC oscillator runs at 32 times a 390.6 to 409.4 MHz reference.
An HBT CML master-slave divide-by-two turns its 12.5 to 13.1 GHz into 6.4 GHz I and Q clocks, which
two CML buffers with duty trim drive to the four half-rate lanes. Two more CML dividers, a
CML-to-CMOS converter and a TSPC divide-by-four return the oscillator to the reference rate at a
precharge-type PFD of two modified TSPC samplers. Its current-steering pump, balanced by a
unity-gain replica amplifier, drives a second-order rppd and cap_cmim filter.

```
 ref ──┬────────────────────────────► pfd ─up/dn─► cp ──► vctrl ──┬──► vco ◄── coil (pi model)
       │                               ▲                   lpf ──┘ │   │  ▲
       └─► tspc_div4 ─► clk_ref4       │                 vtune ────┘   │  bank ◄── band[4:0]
                                     fb│                               ▼
                                       │                            div2_iq ─I,Q─► cml_buf x2 ─► lanes
                                       │                               │ I   Q─► div2 (dummy)  │
                                       │                               ▼                    duty_det x2
                                   tspc_div4 ◄─ cml2cmos ◄─ div2 ◄─ div2
 bias ─► every tail and the pump
```

## 1 Results

The table gives the figures of the specification's rows. Each is the worst over the corners and
mismatch samples that signoff ran, from the spec stage of the whole CI run `bash .ci/run` on a clean
clone of commit 2ddc7e3 (25 December 2026). Every figure of signoff/azote.toml comes from an ngspice
simulation, or from the phase-domain model fed by such simulations, in which the I/Q divider is its
extracted layout and every other block its schematic. The lock rows, power and the model's
agreement come from one run of the whole transistor loop at each corner. signoff/div2_iq.toml
signs the divider off on its extracted netlist. Rows that are not met, and parts not built yet,
are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Bench, corners, source |
|---|---|---|---|
| Range, lowest frequency | at most 12.4992 GHz | 12.198 GHz (fast), 2.41% margin | range, typ slow fast |
| Range, highest frequency | at least 13.1008 GHz | 13.415 GHz (slow), 2.40% margin | range, typ slow fast |
| Band overlap | at least 20% of a step | 181.5% (slow) | range, typ slow fast |
| Loop bandwidth, lowest | at least 5 MHz | 6.176 MHz (slow) | model, typ slow fast, every band |
| Loop bandwidth, highest | at most 10 MHz | 7.842 MHz (fast) | model, typ slow fast, every band |
| Peaking | at most 1.5 dB | 1.077 dB (slow) | model, typ slow fast, every band |
| Jitter at the lane clocks, 10 kHz to 100 MHz | at most 1.5 ps | 0.465 ps (slow), an estimate | model, typ slow fast |
| Power, buffers included | at most 60 mW | 48.1 mW | loop, typ, whole transistor loop |
| Static phase error | at most 15 ps | 14.46 ps (fast, sample 6), mean 7.82 ps and sigma 3.77 ps of the ten samples at fast; 13.51 ps at code 0 and 0.3 V over 30 draws (slow, draw 25) | pfdcp, typ slow fast, 10 samples each; pfddraws, slow and ff at 125 C, 30 draws each |
| Dead zone, least charge step | above 0 fC | 0.658 fC (slow) | pfdcp, typ slow fast |
| Dead zone, slope ratio | at least 70% | 125.3% (slow) | pfdcp, typ slow fast |
| Quadrature, untrimmed | 90 +- 2 degrees | 1.865 degrees (slow, sample 6), 0.091 degrees without mismatch | iqdiv, typ slow fast, 10 samples each, extracted layout |
| Duty cycle after trim | 50 +- 1% | 0.708% (slow, sample 9) | buffer, typ slow fast, 10 samples each |
| Reference spur (stretch) | at most -45 dBc | -81.6 dBc (slow) | model, typ slow fast |
| Lock time from reset (stretch) | at most 1.5 us | 2.399 us, not met (the design's own 2.5 us is met) | model, typ slow fast, the RTL's start under the plant |
| Lock, start skew | at least 100 ps | 109.1 ps (typ) | loop, typ slow fast, whole transistor loop |
| Lock, residual skew | at most 25 ps | 4.18 ps (typ) over the last 16 cycles | loop, typ slow fast, whole transistor loop |
| Model agreement | at most 20% | 6.4% (slow) | loop, typ slow fast, whole transistor loop |
| Logic bench | 0 failures | 0 | logic, Icarus and cocotb |
| Logic reset | 0 unknown outputs | 0 | logic, Icarus |
| Logic routing | no violation | 0 violations | flow, stock OpenROAD flow |
| Logic setup and hold slack | no negative slack, 5% derate | 0.050 ns setup (slow), 0.094 ns hold (fast) | flow, slow and fast Liberty corners |

The loop's own rows (the project's, not the specification's) are in `signoff/benches/*.toml`, and
CI prints each with its figure. doc/datasheet.rst gives the blocks' own figures, the operating
point at each corner and the whole transistor lock runs, doc/tuning_curves.png the 32 bands at
the typical corner, doc/phase_noise.png the phase noise by source and doc/lock_transient*.png the
whole transistor lock runs.

## 2 Running it

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13, Magic,
KLayout (its Python module in `$PYTHON_EXE`), Yosys and OpenROAD with the stock flow in
`$FLOW_HOME`, gcc, Python 3.11 with the packages of `requirements.txt` (NumPy, SciPy, control,
Matplotlib, pytest and cocotb), and the sign-off command `signoff`, which judges every figure
against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only items that `signoff/pending` lists, with their
reasons.

The tests run with

```
make setup test
```

`bash .ci/run` builds everything (the divider's layout and its extraction included), runs `signoff
run` on each configuration in `signoff/` and runs the tests, as continuous integration does. The
run on c36b017 took 72 minutes 29 seconds on 8 cores and ended with exit 0. The run on 0c51083,
with lock_det, the fast setting, the Gray-coded divider and the larger logic, is longer: its three
loop runs alone took 63 to 73 minutes of wall time, so the whole run exceeds the 75 minutes that the
project aims at (signoff/pending, budget-ci). The run on dcfc334, with ref through its driver and
pfdcp's samples on the static error points alone, took 100 minutes 45 seconds and ended with exit
0. The run on 2ddc7e3, with each static error point held at two skews and the 60 runs of
pfddraws, took 98 minutes 5 seconds and ended with exit 0 (SIGNOFF OPEN on the two pending rows,
4590 s for the spec stage and 1132 s for the faults; signoff/div2_iq.toml SIGNOFF PASS; 557
tests passed).
The table gives the longest run of each bench in the run on 0c51083, with each time-out as
committed after it, and pfdcp's and pfddraws' in the run on 2ddc7e3.

| Bench | Runs | Longest run | Time-out |
|---|---|---|---|
| loop | 3 corners | 4160 s of ngspice CPU (fast), 3621 s of it the whole-loop transient, over its 40 min budget | 100 min |
| model | 3 corners | 846 s of ngspice CPU (fast), 19 minutes of wall time, over its 10 min budget | 30 min |
| flow | 1, on 2 cores | 3585 s of CPU and 2190 s of wall time in a run beside this one (build/int/flow) | 60 min |
| pfdcp | 3 corners, 30 samples | 1242 s nominal (fast), whose decks mostly ran again from later starts, and 374 s for a sample (fast); a sample runs the static error points only | 45 min |
| pfddraws | slow and ff at 125 C, 30 draws each | 34 s (ff at 125 C) | 10 min |
| buffer | 30 samples | 212 s, over its 120 s budget | 12 min |
| fastcp | 3 corners | 151 s | 10 min |
| logic | 1 | 106 s | 15 min |

The times are each bench's own CPU figure, one ngspice process a run with all 8 cores busy,
except the loop's, which is its ngspice CPU time, and the flow's. The three loop runs start first
and set the end of the spec check.

The runs below take longer than CI allows, or serve design work, and stay make targets. Their
results are recorded in the datasheet. `make lock-corners` runs the loop bench of CI at each
corner side by side.

| Target | Run |
|---|---|
| `make tables` | the oscillator tables of every band at each corner, and the lock presets |
| `make logic-tables` | rtl/azote_tables.sv, the logic's band and pump-code tables at reset, from the typical oscillator table |
| `make duty-tables` | the buffers' duty and the detector's thresholds at each corner, for the logic bench |
| `make tuning` | doc/tuning_curves.png from the typical table |
| `make phase-noise` | the model bench at the typical corner and doc/phase_noise.png |
| `make layout-snapshot` | doc/div2_iq_layout.png from the drawn divider |
| `make histograms RUN=...` | doc/histograms.png from the samples of a whole signoff run |
| `make pfd-devices` | the static phase error that each detector and pump device gives alone at its 1 sigma, typical corner (in the design note on static phase error over mismatch samples) |

## 3 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, the coil and the loop's top level (pll.spice) |
| rtl/ | the logic in SystemVerilog, azote_logic at the top |
| flow/ | the configuration and SDC of the logic's run through the stock OpenROAD flow (bench/flow.py) |
| bringup/ | the C bring-up driver, built by `make bringup` and loaded by azote/bringup.py |
| bench/ | plain ngspice decks and the command benches that signoff runs |
| bench/logic/ | the cocotb bench and the reset test of the logic |
| bench/tables/ | oscillator, duty and preset tables, generated by the make targets above |
| azote/ | ngspice runs, the raw-file reader, clock measurements, the phase-domain model and the logic's plant |
| layout/ | the Magic script that draws div2_iq, its kit devices and the finger merge of its extraction |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases; tests/cases/ holds the inputs that they use, tests/faults/ the planted faults |
| doc/ | the datasheet, block interfaces, register map, review table, design notes and plots |
