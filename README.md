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
mismatch samples that signoff ran, from the whole CI run `bash .ci/run` on a clean clone of commit
d582d80 (23 December 2026). The logic rows are the exception: the logic bench and reset figures
come from the whole CI run on commit 84b66a5, and the flow figures from one flow bench run outside
CI, both named in section 2. Every figure of signoff/azote.toml comes from an ngspice simulation,
or from the phase-domain model fed by such simulations, in which the I/Q divider is its extracted
layout and every other block its schematic. signoff/div2_iq.toml signs the divider off on its
extracted netlist (SIGNOFF PASS in that run). Rows that are not met, and parts not built yet, are
listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Bench, corners, source |
|---|---|---|---|
| Range, lowest frequency | at most 12.4992 GHz | 12.199 GHz (fast) | range, typ slow fast |
| Range, highest frequency | at least 13.1008 GHz | 13.225 GHz (slow) | range, typ slow fast |
| Band overlap | at least 20% of a step | 185.5% (slow) | range, typ slow fast |
| Loop bandwidth, lowest | at least 5 MHz | 6.346 MHz (slow) | model, typ slow fast, every band |
| Loop bandwidth, highest | at most 10 MHz | 7.903 MHz (fast) | model, typ slow fast, every band |
| Peaking | at most 1.5 dB | 1.028 dB (slow) | model, typ slow fast, every band |
| Jitter, 10 kHz to 100 MHz | at most 1.5 ps | 0.613 ps (slow), an estimate | model, typ slow fast |
| Power, buffers included | at most 60 mW | 45.5 mW | loop, typ, check run on transistors |
| Static phase error | at most 15 ps | 28.4 ps (slow, sample 8), not met | pfdcp, typ slow fast, 10 samples each |
| Dead zone, least charge step | above 0 fC | 0.403 fC (slow) | pfdcp, typ slow fast |
| Dead zone, slope ratio | at least 70% | 103.1% (slow) | pfdcp, typ slow fast |
| Quadrature, untrimmed | 90 +- 2 degrees | 1.869 degrees (slow, sample 6) | iqdiv, typ slow fast, 10 samples each, extracted layout |
| Quadrature, untrimmed, drawn divider | 90 +- 2 degrees | 1.869 degrees (slow, sample 6) | iqdiv of div2_iq.toml, typ slow fast, 10 samples each, extracted layout |
| Duty cycle after trim | 50 +- 1% | 0.708% (slow, sample 9) | buffer, typ slow fast, 10 samples each |
| Reference spur (stretch) | at most -45 dBc | -79.6 dBc (typ) | model, typ slow fast |
| Lock time from reset (stretch) | at most 1.5 us | 73.0 us, not met | model, typ slow fast |
| Lock, start skew | at least 100 ps | 129.9 ps (slow) | loop, typ slow fast, settling run |
| Lock, residual skew | at most 25 ps | 18.3 ps (fast) over the last 16 cycles | loop, typ slow fast, settling run |
| Model agreement | at most 20% | 10.6% (typ) | loop, typ slow fast |
| Logic bench | 0 failures | 0 over 87 cases | logic, Icarus and cocotb |
| Logic reset | 0 unknown outputs | 0 | logic, Icarus |
| Logic routing | no violation | 0 violations, run outside CI | flow, stock OpenROAD flow |
| Logic setup and hold slack | no negative slack, 5% derate | 0.074 ns setup (slow), 0.072 ns hold (fast), run outside CI | flow, slow and fast Liberty corners |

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

`bash .ci/run` builds everything (the divider's layout and its extraction included), runs
`signoff run` on each configuration in `signoff/` and runs the tests, as continuous integration
does. That run took 42 minutes 23 seconds on 8 cores. The table gives the CPU time of the longest
run of each bench in it, with its time-out.

The flow bench and the planted faults came with commit 84b66a5, whose whole CI run on a clean clone
took 72 minutes 40 seconds, with the three whole-lock runs of `make lock-corners` beside it for its
first 50 minutes. It gave the figures of section 1 from the run on d582d80 unchanged, and the logic
bench and reset figures of section 1. Its flow bench took 522 s of CPU and 362 s of wall time on 2
cores, and its fault check caught 3 faults in 1027 s. That run's slack and routing figures are not
recorded in the project, so section 1 gives none of them. Its time is past the 45 minutes that CI
aims at, and signoff/pending lists it.

The flow figures of section 1 and of the datasheet come from one run of the flow bench outside CI,
on commit ecb4eb8, whose logic and flow configuration are unchanged from 84b66a5:
`signoff sim signoff/azote.toml flow --corner typ -j 1 --out build/docs/flow` with NUM_CORES=1
(420 s of CPU and 420 s of wall time on 1 core). The flow bench is not run for each corner,
since it times the slow and fast Liberty corners itself.

| Bench | Runs | Longest run | Time-out |
|---|---|---|---|
| loop | 3 corners | 1069 s (fast) | 60 min |
| model | 3 corners | 645 s (fast) | 30 min |
| range | 3 corners | 191 s (fast) | 16 min |
| buffer | 30 samples | 189 s, over its 90 s budget | 12 min |
| divchain | 3 corners | 134 s (fast) | 12 min |
| logic | 1 | 103 s | 5 min |
| pfdcp | 3 corners, 30 samples | 111 s | 6 min |
| iqdiv | 30 samples, extracted | 37 s | 5 min |
| iqdiv of div2_iq.toml, extracted | 30 samples | 34 s | 5 min |
| vtune_tb | 3 corners | 33 s (fast) | 8 min |

The times are the spans of each run's files, one ngspice process a run with all 8 cores busy.
signoff starts the slow and fast lock runs after most sampled runs, so they set the end of the
run.

The runs below take longer than CI allows, and stay make targets. Their results are recorded in
the datasheet.

| Target | Run |
|---|---|
| `make lock-corners` | the loop bench at each corner, side by side, as CI runs it |
| `make tables` | the oscillator tables of every band at each corner, and the lock presets |
| `make duty-tables` | the buffers' duty and the detector's thresholds at each corner, for the logic bench |
| `make tuning` | doc/tuning_curves.png from the typical table |
| `make phase-noise` | the model bench at the typical corner and doc/phase_noise.png |
| `make layout-snapshot` | doc/div2_iq_layout.png from the drawn divider |
| `make histograms RUN=...` | doc/histograms.png from the samples of a whole signoff run |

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
