# div2_iq: NMOS tails within 0.1 V of their knee

div2_iq had the clock replica that div2 had, vcc less about 0.28 V, with its
tail two base-emitter drops below it. The divider-chain bench read the smallest
tail drain-source voltage of the extracted divider at 0.668 V (typ), 0.722 V
(slow) and 0.665 V (fast) against 0.715 V in the row div2_iq_tail, which is
the tail's knee at slow (0.615 V) plus 0.1 V. Runs build/tails/dc2_typ,
dc2_slow and dc2_fast of `signoff sim signoff/azote.toml divchain --corner C`
and knee4_typ, knee4_slow and knee4_fast of the tailknee bench, extracted
layout.

No bias level outside the cell moves the tail node alone. The tail current,
the replica current and so the replica drop are all copies of ibias, and
lowering ibias lowers the swing by the same share.

## Candidates

Each candidate was first measured on a copy of the extracted netlist of the
runs above with the device sizes changed, in the same decks (build/tails/diag). The
replica drop moves the clock common mode and the tail by the same amount, and
of the pairs it moves only the clock pair's base-collector voltage. At the
fast corner the largest forward Vbc (0.267 V) belongs to the hold pair, which
sees the whole single-ended swing, and the clock pair stood at -0.004 V, so
the clock pair had nearly 0.3 V of room. The table gives the worse of the two
tank swings.

| Replica resistor | Corner | Smallest tail voltage | Largest forward Vbc | Clock pair Vbc | Runs |
|---|---|---|---|---|---|
| 41.5 um (as drawn) | fast | 0.665 V | 0.267 V (hold pair) | -0.004 V | diag/fast_41.5u |
| 31 um | typ | 0.739 V | 0.230 V (hold pair) | 0.171 V | diag/typ_31u |
| 31 um | fast | 0.736 V | 0.268 V (hold pair) | 0.131 V | diag/fast_31u |
| 26 um | slow | 0.826 V | 0.232 V (clock pair) | 0.232 V | diag/slow_26u |
| 26 um | fast | 0.770 V | 0.269 V (hold pair) | 0.165 V | diag/fast_26u |
| 20.75 um | typ | 0.808 V | 0.240 V (clock pair) | 0.240 V | diag/typ_20.75u |
| 20.75 um | fast | 0.806 V | 0.270 V (hold pair) | 0.201 V | diag/fast_20.75u |

A 31 um replica leaves only 21 mV above the limit at fast. A 20.75 um replica,
the halving made in div2, makes the clock pair the most forward device at the
typical corner. The 26 um replica keeps at least 55 mV of tail headroom at
every corner, and the clock pair stays below the hold pair at fast, where the
forward bias is largest.

Wider tails were measured with the tailknee sweep only (runs diag/knee2x_C).
With the tail unit and the reference at twice their width (w=112u, ng=56,
the mirror ratio kept), the 1% knee falls from 0.580, 0.615 and 0.565 V to
0.545, 0.555 and 0.550 V (typ, slow, fast), a limit of 0.655 V. The tail node
follows the clock common mode, so at the present tail voltages the tails would
clear that limit by only 10 to 13 mV at typ and fast, with eight 28-finger
tail rows a latch in place of four and twice the tail drain capacitance. The
chain was not simulated with wider tails, and they were not drawn.

## Fix

XRR1 to XRR4 are shortened from 41.5 um to 26 um (21.6 kOhm to 13.5 kOhm
each, the drop from about 0.28 V to 0.18 V at 50 uA), in circuit/div2_iq.spice,
layout/devices.py and the vcc strap of layout/div2_iq.tcl. The tail current
rises by about 1% as the tail leaves its knee. The table gives the divider
chain after `make build` (runs build/tails/a1_dc_typ, a1_dc_slow and
a1_dc_fast, extracted layout).

| Corner | Smallest tail voltage | Largest forward Vbc | Smallest Vce | Largest Vce | Power |
|---|---|---|---|---|---|
| typ | 0.772 V | 0.231 V | 0.526 V | 0.976 V | 7.35 mW |
| slow | 0.826 V | 0.232 V | 0.463 V | 0.876 V | 6.31 mW |
| fast | 0.770 V | 0.269 V | 0.570 V | 1.051 V | 8.61 mW |

The clock pair's forward bias grows by the replica change and sets the
largest Vbc at slow (0.232 V, up from 0.166 V), while the hold pair still sets
it at typ and fast. The row div2_iq_tail is met at every corner and no longer
stands in signoff/pending.

## Tank load

The clock pair nearer saturation loads the tank a little more through the
coupling capacitors. The table compares the extracted divider before and after
at the smallest and largest tank swing (iqdiv without mismatch, runs
build/tails/iqd_C before and build/signoff/div2_iq/spec/iqdiv/C after). Every
side gains less than 0.5 fF, below the 1 fF at which the oscillator tables
would shift.

| Corner | Input capacitance, before | Input capacitance, after | Parallel resistance, after |
|---|---|---|---|
| typ | 59.35 and 57.72 fF | 59.57 and 57.92 fF | 7.69 and 7.17 kOhm |
| slow | 66.68 and 64.41 fF | 67.14 and 64.88 fF | 3.00 and 3.26 kOhm |
| fast | 52.85 and 51.74 fF | 52.98 and 51.87 fF | 11.90 and 10.25 kOhm |

## Sign-off

`signoff run signoff/div2_iq.toml -j 1` ended SIGNOFF PASS in 14 min 11 s
(DRC, LVS, extraction, the layout fault, and quadrature at 0.779, 1.848 and
0.748 degrees worst of 10 samples at typ, slow and fast, 0.033, 0.083 and
0.065 degrees without mismatch). The area stays 18,406 um2. The sampled iqdiv
run of signoff/azote.toml at slow reads the same 1.848 degrees (sample 6) and
0.083 degrees without mismatch (build/tails/a1_iq_slow).

The tail at slow, -40 C and 2.375 V was not rerun, because divchain at that
crossing fails its operating point before and after the change
(build/tails/dc1_slowcold and a1_dc_slowcold). The shorter replica should
raise the tail there by about 0.1 V, as at the three corners, but that has not
been measured.
