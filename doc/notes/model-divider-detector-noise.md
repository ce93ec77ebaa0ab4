# model: divider and detector noise from held edges

## 1 Method

The model bench takes the noise of the feedback dividers and the detector from .noise runs of
the schematic, held at their edges. A transient of the oscillator with the whole feedback chain
(div2_iq, two div2, cml2cmos, tspc_div4, with the dummy div2 and both cml_buf as loads), the
detector and the pump (run `chain`) gives the edges that make the last rising fb edge, walking
back from fb through each driving node, and the last rising up and dn edges. The reference is a
400 MHz pulse with 40 ps edges behind 50 Ohm. Each edge's block is then held at its crossing in
a deck of its own (runs `edge_0` to `edge_6`). Its inputs are sources at their values at that
instant, its output is held at the crossing by a voltage source, its next block is placed as
load, and its bias comes from its own copy of the bias block. .noise gives the noise current Si
through the hold, and .ac at slew / (pi swing) gives the node capacitance C.

The node integrates the current over a window of swing / slew. The white part (Si at 1 GHz)
gives a voltage variance Si window / (2 C^2) at every edge, which divided by the slew squared is
the edge's time variance. Sampled once a reference cycle, it is spread over zero to half the
reference, so its density is twice the variance over the reference frequency. The excess of Si
over its white level enters as a density (Si - Si(1 GHz)) (window / C)^2 / slew^2. Both parts
are referred to the loop input and reach the oscillator through the closed-loop transfer of
reference noise. The bench log gives the run, node, slew, swing, window, C and Si of every edge.
The lanes' own div2_iq and cml_buf edges are added as the note on jitter at the lane clocks
describes.

## 2 Failure at slow

The first version of the method gave 0.847 ps at typ and 75.1 ps at slow, of which the detector
gave 75.07 ps (model bench, schematic, run build/model2/slow). Its dn edge deck (edge_6, edge at
4.363 ns) gave a noise current of 9.8e-6 A/rtHz at 1 kHz. Its density fell as f^-2.0 over
every decade from 3 kHz to 3 MHz, while every other held deck falls at most as 1/f.

## 3 Cause

At a detector edge both clocks are high. The samplers and the reset path (the AND of ui and di,
two delay inverters and the NAND with rstb) then form an odd ring of seven inverting stages,
and the precharged node xd (xu on the up side) has no DC path while its clock is high and reset
is low. Such a circuit has no settled operating point. The held deck converged to the ring's
middle point instead, as the next table shows (schematic, development runs build/model3/dev/a
and build/model3/dev/b on the cells and dn deck of run build/model2/slow).

| Net   | Chain run at the crossing (V) | Held deck, nodesets only (V) | Held deck, off-path nets held (V) |
|-------|-------------------------------|------------------------------|-----------------------------------|
| xd    | 0.748                         | 0.525                        | 0.748 (held)                      |
| yd    | 0.003                         | 0.550                        | 0.003                             |
| di    | 1.140                         | 0.616                        | 1.140                             |
| d1    | 0.034                         | 0.153                        | 0.000                             |
| reset | -0.003                        | 0.000                        | -0.003 (held)                     |

In the middle point the output stage amplifies the leakage noise integrated on xd, which falls
as 1/f^2. Nodesets from the chain run do not help. With .nodeset lines for every inner net of
the detector, the pump and the bias copy, the deck found the same middle point and the same
9.8e-6 A/rtHz at 1 kHz, because a nodeset only starts the Newton iteration
and the middle point is the only operating point there is.

## 4 Fix

The chain run now also writes the inner nets of every held block, of the pump and of the bias
block. Every held deck gets .nodeset lines from the chain run at the crossing for its block, its
bias copy and the load that repeats a chain block. The detector decks also hold every inner net
of the detector that is off the edge's own path at its chain value, with a voltage source on the
inner net. The path is refb, clkr, yu, ub, ui, u1, u2, un and um for the up edge (18 nets held),
and fbb, clkf, yd, db, di and d1 for the dn edge (21 nets held). The held nets carry no noise, so
the devices that drive only them are left out. With these
holds the slow dn deck gives 2.7e-9 A/rtHz at 1 kHz, falling as 1/f (run build/model3/slow,
edge_6).

Two checks reject a held deck, and the bench then prints no figure and exits non-zero.

- The noise current must not fall faster than f^-1.2 over any decade up to 100 MHz. Flicker
  noise falls as 1/f and a node held only by leakage as 1/f^2. Above 100 MHz a block's own
  poles roll its noise off (the cml2cmos deck falls as f^-1.8 from 100 MHz to 1 GHz at slow), so
  those decades are not judged. The failing deck of section 2 has a steepest decade of f^-2.0.
- The operating point must converge with a finite hold current. In a detector deck every path
  net must also lie within 10% of vdd of the chain run, plus what the net moves in the edge's
  lead time (section 6) where it is still moving at the crossing. The middle point of section 3
  puts yd 0.55 V from the chain run, where yd had settled.

Both checks and the conversion from noise current and slew to jitter are covered in
tests/test_pll.py.

## 5 Figures

The estimate at each corner is given below (model bench, phase-domain model fed by schematic
runs, one corner per run with -j 1). The row limit is 1.5 ps. CPU time is that of the whole
bench, with the share of the chain and held decks in parentheses.

| Corner | Jitter (ps) | Feedback dividers (ps) | Detector (ps) | Bench CPU (s)  | Run               |
|--------|-------------|------------------------|---------------|----------------|-------------------|
| typ    | 0.829       | 0.766                  | 0.056         | 492 (84)       | build/model3/typ  |
| slow   | 1.448       | 1.382                  | 0.090         | 555 (77)       | build/model3/slow |
| fast   | 0.688       | 0.641                  | 0.037         | 641 (87)       | build/model3/fast |

The typ and slow runs above had the first form of the detector state check (section 8). Runs
build/model3/typ_check (469 s) and build/model3/slow_check (509 s) with the final bench gave the same
figures to the digits printed.

The worst lock point splits as follows. With the 0.15 ps allocation the bench gave 0.359 ps at
typ, 0.476 ps at slow and 0.290 ps at fast.

| Source                      | typ (ps) | slow (ps) | fast (ps) |
|-----------------------------|----------|-----------|-----------|
| Lock point                  | band 18, 406.17 MHz, 0.900 V | band 27, 406.06 MHz, 0.666 V | band 10, 409.09 MHz, 0.900 V |
| Oscillator                  | 0.098    | 0.112     | 0.094     |
| Pump                        | 0.291    | 0.401     | 0.222     |
| Filter resistor             | 0.054    | 0.066     | 0.044     |
| vtune, varactors, idle pump | 0.011    | 0.015     | 0.010     |
| Feedback dividers           | 0.766    | 1.382     | 0.641     |
| Detector                    | 0.056    | 0.090     | 0.037     |

The other rows did not move. Bandwidth is 5.228 to 9.775 MHz over the corners, peaking at most
0.963 dB (slow), the spur at most -78.2 dBc (fast) and the table gap at most 0.048 steps
(fast).

The held edges at slow are listed in the next table (run build/model3/slow, schematic). Edge rms
is the white part alone, and slope is the steepest decade up to 100 MHz.

| Block       | Node    | Slew (V/ns) | Swing (V) | Window (ps) | Lead (ps) | C (fF) | Si 1 GHz (A^2/Hz) | Si 1 MHz (A^2/Hz) | Slope | Edge rms (fs) |
|-------------|---------|-------------|-----------|-------------|-----------|--------|-------------------|-------------------|-------|---------------|
| tspc_div4   | fb      | 19.24       | 1.232     | 64.0        | 29.9      | 13.83  | 9.19e-23          | 9.33e-22          | -1.00 | 204           |
| cml2cmos    | div8    | 9.10        | 1.159     | 127.4       | 67.0      | 14.11  | 1.88e-21          | 1.97e-19          | -1.00 | 2692          |
| div2        | d8p-d8n | 10.22       | 0.435     | 42.6        | 21.0      | 24.18  | 1.60e-21          | 1.99e-21          | -0.84 | 747           |
| div2        | d4p-d4n | 9.47        | 0.427     | 45.1        | 20.4      | 24.93  | 1.60e-21          | 1.99e-21          | -0.84 | 805           |
| div2_iq     | ip-in   | 13.14       | 0.411     | 31.3        | 14.6      | 37.90  | 2.07e-21          | 2.48e-21          | -0.76 | 362           |
| pfd         | up      | 19.73       | 1.251     | 63.4        | 28.4      | 15.21  | 5.51e-23          | 7.16e-21          | -1.00 | 139           |
| pfd         | dn      | 14.27       | 1.255     | 88.0        | 34.0      | 22.35  | 5.58e-23          | 7.16e-21          | -1.00 | 155           |

The cml2cmos output dominates at every corner, with both its white level and its flicker
excess. At slow the jitter row keeps 3.5% of margin.

## 6 Window

Charge that reaches the node before the crossing moves it, and charge after the crossing does
not. The log therefore also gives the lead, the chain run's time from 10% of the swing to the
crossing. It was 0.38 to 0.57 of the window at every corner, so the window counts about twice
the time that matters. The white part of an edge is then pessimistic by about 2 in variance
(1.4 in rms), and the excess part, which goes with the window squared, by about 4 (2 in rms).
The current held at the crossing is also applied over the whole window, and at a CMOS node this
includes the crowbar current of its stage. The window is kept at swing / slew, so the figure
is likely pessimistic.

## 7 Caveats

The inputs are held by ideal sources, so the source impedance of the driving block is not in
the held decks. The held detector nets are noiseless, so the kT/C charge left on xd and xu is not
counted. The chain runs free from its operating point with the loop open, and at slow its last
dn edge falls inside an up pulse of 3.3 ns, far from a locked cycle.

## 8 Failures met

All seven held blocks in one deck found no operating point (gmin and source stepping failed
from the bias block's NaN in its self-heating node), and the transient operating point had not
finished after 12 CPU minutes (development run build/model2/dev, typ). Each edge has had a deck
and folder of its own since. A slow run (build/model2/slow_failed) stopped with "no rising pfd
down edge after 5.00 ns", because the last fb edge came at 6.71 ns and its dn edge fell after
the 7 ns run. Edges from the second reference edge on (3.5 ns) are accepted since, which leaves
the choice of edges at typ unchanged.

The first fast run of the fixed bench (build/model3/fast_failed) stopped on the state check
with a gap of 0.127 V against 0.126 V allowed. The net was un, the gate of the up driver, which
was still falling at 5.1 V/ns at the crossing (0.127 V in the chain run, 0.000 V held). The
allowance for a moving net was added then, and the fast run was repeated.
