# Static phase error with fb from the feedback divider

## Failure

pfdcp drove fb like ref, from a 40 ps ramp through 50 ohm at the detector's pin, and read 2.26 ps
nominal and 11.57 ps for the worst of ten samples at slow. The whole transistor loop settled
17.5 ps from zero at slow. With fb taken from the feedback tspc_div4, its input clocked by a
40 ps ramp through 50 ohm and each skew timed at the detector's pins, pfdcp read 18.0 ps
nominal at slow (code 6, 0.6 V) and -12.5 ps at code 0 and 0.3 V, against the specification's
15 ps (`signoff sim signoff/azote.toml pfdcp --corner slow --samples 0`, schematic, on the commit
that made the change). The bench with the old drive read 2.26 ps in the same kind of run.

## Cause

The detector's input inverters are pull-down heavy (a 3 um by 0.13 um NMOS against a 1 um by
0.26 um PMOS), so they trip well below half the supply, and each input switches early by a
share of its own rise time. fb reaches the detector from tspc_div4's output driver in 28 ps
(fast) to 54 ps (slow) from 20 to 80%, while ref arrives from the pin in 24 ps. The difference
in edge became skew, about 0.5 ps for each ps of edge difference at slow (15.7 ps for 30 ps). No
single reference edge cures it, since fb's own edge moves with the corner.

## Fix

ref now reaches the detector through a copy of tspc_div4's output driver (tspc_div4_driver, the
two inverters that drive fb, with the same 5 fF of wire), so both inputs switch on the same edge
at every corner. lock_det and the reference divider stay on the ref pin. The detector itself and
the pump are unchanged. The driver adds 61 to 112 ps from the ref pin to the detector (loop
bench, fast to slow), which the loop takes up as phase. The benches time the skew at the
detector's pins. pfdcp finds the divider's delay from a short deck at zero skew first, then
places every div8 edge so that fb lands at the wanted skew, and it reads back each cycle's skew
and uses it in the static error.

The table gives the rows on the mended design (`signoff sim signoff/azote.toml pfdcp --corner
typ,slow,fast --samples 10`, nominal and ten samples a corner, schematic, run outside CI). Mean
and sigma are those of the ten samples' largest magnitudes over the window.

| Corner | Nominal (ps) | Worst of ten (ps) | Mean, sigma (ps) | Least charge step (fC) | Slope ratio (%) | Slew error (fC) |
|---|---|---|---|---|---|---|
| typ | 2.64 | 7.59 (sample 3) | 4.83, 1.90 | 0.497 | 128.9 | 0.25 |
| slow | 2.75 | 11.16 (sample 3) | 7.41, 3.10 | 0.598 | 112.5 | 0.18 |
| fast | 2.22 | 6.91 (sample 3) | 3.74, 1.86 | 0.701 | 125.7 | 0.25 |

At the detector's pins ref rose in 37.2, 51.7 and 26.9 ps and fb in 38.8, 54.1 and 28.2 ps from
20 to 80% (typ, slow, fast), against 24.1 ps at the ref pin. A 200 ps ramp at the pin (120 ps
from 20 to 80%) moved the nominal error at slow from 2.74 ps to 2.81 ps.

The crossings ran once, nominal: ss at -40 C with 1.14 V and 2.375 V read 5.19 ps, a least
charge step of 0.503 fC and a slope ratio of 114.2%, and ff at -40 C with the same low supplies
read 2.46 ps, 0.707 fC and 117.2%. At ss and -40 C the operating point first failed at every
start, in the bias block's bipolar. A guess of the dividers' state (.ic on the reference
divider's bits, .nodeset on the nodes that follow them) brought it up, but stopped one deck of a
typ and of a fast sample, so the guess forms the last four of eight starts.

The loop bench settled 4.09, 2.66 and 7.18 ps from zero at typ, slow and fast (17.5 ps at slow
before), and the model's step error fell to 3.1, 4.3 and 6.7% (19.2% at slow before), since the
cycle model settles at zero and the transistor loop now does too.

A nominal pfdcp run costs about 40% more CPU than before, nearly all of it in the sweep deck,
where the feedback divider switches at 1.6 GHz. A mismatch sample now runs only the static error
points (the dead-zone and slew rows read the nominal run), which brings a sample down to 136 to
201 s of CPU from 230 to 344 s.

With the 12-minute time-out of before, three fast samples ran past it beside other runs, because
their decks ran again from later starts. The time-out is now 30 minutes, and the longest run in
the whole CI run on dcfc334 took 669 s of CPU.
