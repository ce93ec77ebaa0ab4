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

The table gives the figures of this first cut against the specification's rows. Every figure
comes from a schematic simulation in ngspice, and names the bench of `signoff/azote.toml` that made
it and the corners that it ran at. Rows that are not met yet, with their reasons, are in
`signoff/pending`.

| Row | Limit | Figure | Bench, corners |
|---|---|---|---|
| Range, lowest frequency | at most 12.4992 GHz | 12.087 GHz (fast) | range, typ slow fast |
| Range, highest frequency | at least 13.1008 GHz | 13.496 GHz (slow) | range, typ slow fast |
| Band overlap | at least 20% of a step | 157.5% (slow) | range, typ slow fast |
| Static phase error | at most 15 ps | 12.08 ps (slow, worst of 10 samples) | pfdcp, typ slow fast, 10 samples each |
| Dead zone, least charge step | above 0 fC | 0.79 fC (slow, sample) | pfdcp, typ slow fast |
| Dead zone, slope ratio | at least 70% | 99.8% (slow, sample) | pfdcp, typ slow fast |
| Quadrature, untrimmed | 90 +- 2 degrees | 1.52 degrees (slow, worst of 10 samples) | iqdiv, typ slow fast, 10 samples each; schematic, not yet extracted |
| Duty cycle after trim | 50 +- 1% | 0.34% typ, 0.76% fast, 1.36% slow (not met) | buffer, typ slow fast, 10 samples each |
| Lock on transistors, start skew | at least 100 ps | 120.6 ps | loop, typ |
| Lock on transistors, residual skew | at most 25 ps | 6.55 ps over the last 16 cycles | loop, typ |
| Power, buffers included | at most 60 mW | 44.2 mW | loop, typ |
| Bandwidth, peaking, jitter, model agreement | | not built yet | model |

The oscillator gain that the loop is sized from is 374 MHz/V at band 16 in mid window (range,
typ). The loop runs at pump code 6 (136.8 uA), with R1 = 22 kOhm, C1 = 24 pF and 0.82 pF in all
on vctrl. doc/datasheet.rst gives the blocks' own figures, doc/tuning_curves.png the 32 bands at
the typical corner and doc/lock_transient.png the typical lock run.

## 2 Running it

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off
command `signoff`, which judges every figure against the specification. Only a run whose last line
reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only rows that
`signoff/pending` lists, with their reasons.

On a fresh machine, these two commands run the typical-corner lock on transistors and the tests:

```
make setup lock
make setup test
```

`bash .ci/run` builds everything, runs `signoff run` on each configuration in `signoff/` and runs
the tests, as continuous integration does.

## 3 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, the coil and the loop's top level (pll.spice) |
| circuit/behavioural/ | behavioural blocks used to close the loop before the transistor blocks |
| bench/ | plain ngspice decks and the command benches that signoff runs |
| azote/ | ngspice runs, the raw-file reader and the clock measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases; tests/cases/ holds the inputs that they use |
| doc/ | the datasheet, block interfaces, review table, design notes and plots |
