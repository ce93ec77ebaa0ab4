# model: divider and detector noise from held edges

## Failure

The model bench's jitter estimate adds a fixed 0.15 ps for the feedback dividers and the
detector in quadrature, with nothing simulated for them. A version of the bench in which these
two sources come from .noise runs of the schematic gave 0.847 ps at typ but 75.1 ps at slow,
where one held deck has no valid operating point. The bench was left with the allocation, and
the attempt is kept outside the tree (build/model2/pll.py.new, with its tests in
build/model2/test_pll.py.new).

## Method tried

A transient of the oscillator with the whole feedback chain (div2_iq, two div2, cml2cmos,
tspc_div4, with the dummy div2 and both cml_buf as loads), the detector and the pump (run
`chain`) gives the edges that make the last rising fb edge, walking back from fb through each
driving node, and the last rising up and dn edges. The reference is a 400 MHz pulse with 40 ps
edges behind 50 Ohm. At each edge's crossing, the block is held in a deck of its own (runs
`edge_0` to `edge_6`). Its inputs are sources at their values at that instant, its output is
held at the crossing by a voltage source, its next block is placed as load, and its bias comes
from its own copy of the bias block. .noise gives the noise current Si through the hold, and
.ac at slew / (pi swing) gives the node capacitance C.

The node integrates the current during the window in which the edge is sensitive, taken as
swing / slew. The white part (Si at 1 GHz) gives a new voltage variance Si window / (2 C^2) at
every edge, which divided by the slew squared is the edge's time variance. Sampled once a
reference cycle, it is spread over zero to half the reference, so its density is twice the
variance over the reference frequency. The excess of Si over its white level changes little
within a window, so it enters as a density (Si - Si(1 GHz)) (window / C)^2 / slew^2. Both the
divider and detector jitter are referred to the loop input, so they reach the oscillator
through the closed-loop transfer, like reference noise.

## Figures

The estimate before and after the change is given below (model bench, schematic). The
figures before are those of the allocation.

| Corner | Allocation (ps) | Simulated (ps) | Run                          |
|--------|-----------------|----------------|------------------------------|
| typ    | 0.359           | 0.847          | build/model2/typ             |
| slow   | 0.476           | 75.1           | build/model2/slow            |
| fast   | 0.290           | not run        |                              |

At typ the worst lock point (band 18, 406.17 MHz, 0.900 V) splits as follows: oscillator
0.098 ps, pump 0.297 ps, filter resistor 0.053 ps, vtune and varactors 0.011 ps, feedback
dividers 0.785 ps and detector 0.030 ps. The row limit is 1.5 ps. The held edges at typ are
listed in the next table (run build/model2/typ, schematic). Edge rms is the white part alone.

| Block       | Node    | Slew (V/ns) | Swing (V) | Window (ps) | C (fF) | Si 1 GHz (A^2/Hz) | Si 1 MHz (A^2/Hz) | Edge rms (fs) |
|-------------|---------|-------------|-----------|-------------|--------|-------------------|-------------------|---------------|
| tspc_div4   | fb      | 21.53       | 1.287     | 59.8        | 20.01  | 7.71e-23          | 1.25e-20          | 111           |
| cml2cmos    | div8    | 17.10       | 1.234     | 72.2        | 13.10  | 6.61e-21          | 3.43e-19          | 2181          |
| div2        | d8p-d8n | 15.24       | 0.451     | 29.6        | 12.79  | 5.86e-22          | 6.31e-22          | 478           |
| div2        | d4p-d4n | 13.85       | 0.475     | 34.3        | 14.84  | 5.87e-22          | 6.31e-22          | 488           |
| div2_iq     | ip-in   | 18.10       | 0.503     | 27.8        | 6.71   | 1.16e-21          | 1.21e-21          | 1048          |
| pfd         | up      | 20.73       | 1.305     | 63.0        | 35.49  | 4.87e-23          | 1.27e-21          | 53            |
| pfd         | dn      | 18.34       | 1.310     | 71.4        | 27.78  | 6.89e-23          | 1.29e-21          | 97            |

The cml2cmos output dominates, with both its white level and its flicker excess. The new runs
cost 47 s of ngspice CPU at typ, and the bench took 433 s in all. At slow the feedback dividers
gave 1.237 ps and the detector 75.07 ps, and the new runs cost 68 s.

## Cause at slow

The detector's dn edge deck at slow (run build/model2/slow, edge_6, edge at 4.363 ns) gave a
noise current of 9.8e-6 A/rtHz at 1 kHz falling as 1/f, against 3e-11 A/rtHz for the up edge.
A current density falling as 1/f^2 is what a node held only through gmin produces, so the held
detector found an operating point with a floating internal node, and its figure is not a
physical edge noise. The up edge of the same run looks normal. The fix has not been tried. The
held detector decks would need nodeset lines from the transient's internal nodes (the chain run
writes top-level nets only), or a check that refuses a density rising faster than 1/f.

A first slow run (build/model2/slow_failed) stopped with "no rising pfd down edge after
5.00 ns", because the last fb edge came at 6.71 ns and its dn edge fell after the 7 ns run.
Edges from the second reference edge on (3.5 ns) were then accepted, which leaves the typ
choice of edges unchanged.

## Caveats

The window of a whole swing over the crossing slew is longer than the time in which the
switching devices are in transition, and the noise current held at the crossing is applied
over all of it, so the figure is likely pessimistic. A CMOS node held at mid supply also
carries the crowbar current of its stage for the whole window. The inputs are held by ideal
sources, so the source impedance of the driving block is not part of the held decks.

## Failures met

All seven held blocks in one deck found no operating point (gmin and source stepping failed
from the bias block's NaN in its self-heating node), and the transient operating point had not
finished after 12 CPU minutes (development run in build/model2/dev, typ, on the cells of an
earlier model run). Each edge now has a deck and folder of its own. In that development run
the detector's dn edge deck still found no operating point and took the bench's start from
rest (29 s of CPU). In the typ run no deck needed it.
