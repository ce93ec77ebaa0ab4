# cml2cmos: edge jitter at the slow corner

## 1 Design

The converter AC-couples each div2 output (d8p, d8n) onto a self-biased inverter, and the
inverter on the d8p side drives a second inverter and the output driver into tspc_div4. The side
on d8n repeats the first two inverters as a dummy, so that both div2 outputs carry the same
load. The sizes before and after this change are listed in the next table. Every MOS device
has l = 0.13 um.

| Device                  | Before                  | After                    |
|-------------------------|-------------------------|--------------------------|
| Coupling (XCCP, XCCN)   | 8 x 8 um, 96 fF         | 11.5 x 11.5 um, 200 fF   |
| First inverters (pmos)  | 1.5 um, ng=1            | 6 um, ng=2               |
| First inverters (nmos)  | 0.6 um, ng=1            | 2.4 um, ng=1             |
| Feedback (XRF1, XRF2)   | 50k (l = 97.1 um)       | 20k (l = 38.76 um)       |
| Second inverters (pmos) | 1.5 um, ng=1            | 6 um, ng=2               |
| Second inverters (nmos) | 0.6 um, ng=1            | 2.4 um, ng=1             |
| Driver (pmos)           | 3 um, ng=2              | 6 um, ng=4               |
| Driver (nmos)           | 1.2 um, ng=1            | 2.4 um, ng=2             |

The first stages have four times the gate area, which lowers their input-referred flicker noise
by four in power. The coupling capacitor grows with the gate load, so that 98% of the div2
swing still reaches the gate (scratch transient of section 5). The feedback resistor falls to 20k, because its thermal noise
appears at the trip point below the self-bias corner. With 200 fF it gives a 4 ns time
constant, against 4.8 ns before.

## 2 Failure

At the slow corner the model bench gave a jitter of 1.496 ps against the 1.5 ps limit, and the
feedback dividers gave 1.433 ps of it (model bench, schematic with div2_iq extracted, run
build/cmos/model_slow_base). The cml2cmos held edge (edge_1, node div8) was the largest source.
Its noise current was 1.97e-19 A^2/Hz at 1 MHz and 1.88e-21 A^2/Hz at 1 GHz, falling as 1/f,
its slew was 8.86 V/ns, and its white part alone gave 2781 fs rms. The div2 edges gave 715 and
721 fs.

## 3 Cause

The held deck has no DC path to the gates of the first stages, so its operating point puts ap,
bp and midp at the self-biased trip point (0.600 V at slow), whatever the input values at the
crossing. The whole chain is then one linear amplifier at full small-signal gain. The share of
each source in the noise current through the hold is given below (.noise of the held deck of run
build/cmos/model_slow_base, rerun with the old cells and with variant v1 of section 5,
schematic, build/cmos/scratch). The feedback resistor's thermal noise is counted once.

| Source                          | Before, 1 MHz | Before, 1 GHz | After, 1 MHz | After, 1 GHz |
|---------------------------------|---------------|---------------|--------------|--------------|
| Second inverter, flicker        | 38%           | 0.1%          | 34%          | 0.0%         |
| First inverter, flicker         | 34%           | 1.1%          | 30%          | 1.4%         |
| Feedback resistor               | 23%           | 7.6%          | 32%          | 5.6%         |
| First inverter, thermal         | 2.5%          | 81%           | 1.9%         | 90%          |
| Second inverter, thermal        | 2.8%          | 9.3%          | 2.2%         | 2.6%         |

Below the self-bias corner the feedback loop holds bp at the trip point, so the first stage's
flicker and the resistor's noise reach bp at unity gain and the second stage amplifies them
with its own flicker. At 1 GHz the first stage's thermal noise is amplified by both stages.
With minimum-size devices the first stage also swung bp at only 2.0 V/ns (scratch transient,
see section 5), which gave the slow output edge.

## 4 Is the figure physical

An engineer would expect the first inverter's input-referred noise over the slew of its own
input to set the converter's jitter, with each later stage adding its own input-referred noise
over the slew at its input. Referred to
bp through the resistor's known 4kTR, the first stage and the resistor give 52 nV/rtHz at 1 MHz
before the change. Over the 2.79 V/ns slew at ap this is 1.9e-17 s/rtHz, and the second stage's
flicker over the 2.0 V/ns slew at bp adds 2.2e-17 s/rtHz, so about 2.9e-17 s/rtHz in all. The
bench's excess term at 1 MHz for the same edge, sqrt(Si - Si(1 GHz)) window / (C slew), is
4.6e-16 s/rtHz, about 16 times larger. After the change the same estimate gives 1.2e-17 s/rtHz
against the bench's 7.9e-17 s/rtHz, about 6.5 times.

The bench figure is therefore not physical for this block. It refers noise through the
small-signal gain of three stages held at once at their trip point, while in the transient only
one stage is in its linear region at a time. Section 6 of "model: divider and detector noise
from held edges" already gives the window as pessimistic by about 2 in rms for the excess part.
The bench's method was left as it is. The sizes were chosen to lower both the physical estimate
(by 2.4) and the bench figure.

## 5 Attempts

Variants were first compared in a scratch transient at slow. The converter is driven by a div2
clocked at 3.2 GHz through 440 Ohm, with its bias from the bias block, 10 fF on each route, and
tspc_div4 as load (schematic, build/cmos/scratch, 14 ns, 1 ps step, about 12 s of CPU a run). The held deck of run
build/cmos/model_slow_base was rerun with each variant's cells for its noise current and
capacitance. Edge rms in the next table is the bench's white formula with the scratch slew, so
it is for ranking only. The sizes are multiples of the old ones (first stages k1, second stages
k2, driver k5).

| Variant | k1 | k2 | k5 | Coupling | Feedback | Slew at ap, bp, out (V/ns) | Power (uW) | Edge rms (fs) |
|---------|----|----|----|----------|----------|----------------------------|------------|---------------|
| v0      | 1  | 1  | 1  | 96 fF    | 50k      | 2.79, 1.97, 6.99           | 99         | 3944          |
| v1      | 4  | 4  | 2  | 200 fF   | 20k      | 2.67, 4.42, 18.0           | 244        | 1393          |
| v2      | 4  | 2  | 2  | 200 fF   | 20k      | 2.63, 6.01, 16.5           | 217        | 1857          |
| v3      | 4  | 4  | 4  | 200 fF   | 20k      | 2.67, 4.36, 19.1           | 281        | 1473          |
| v4      | 4  | 4  | 2  | 200 fF   | 10k      | 2.67, 4.19, 16.0           | 246        | 1624          |
| v8      | 4  | 4  | 2  | 200 fF   | 50k      | 2.60, 3.84, 18.7           | 246        | 1281          |
| v11     | 8  | 4  | 2  | 384 fF   | 20k      | 2.33, 6.38, 19.7           | 344        | 1457          |
| w3      | 6  | 6  | 3  | 294 fF   | 15k      | 2.54, 4.63, 21.0           | 347        | 1171          |

A 10k resistor loads the first stage and slows bp. The 50k resistor of v8 would give a 10 ns
time constant with 200 fF, longer than the chain transient of the model bench, so it was not
taken. Two variants went through the model bench at slow, as the next table shows (schematic,
div2_iq extracted).

| Design      | cml2cmos edge rms | div2 to 1/8 edge rms | Feedback dividers | Jitter   | Run                       |
|-------------|-------------------|----------------------|-------------------|----------|---------------------------|
| Before (v0) | 2781 fs           | 721 fs               | 1.433 ps          | 1.496 ps | build/cmos/model_slow_base |
| v1          | 1379 fs           | 805 fs               | 0.427 ps          | 0.629 ps | build/cmos/model_slow     |
| w3          | 1338 fs           | 851 fs               | 0.407 ps          | 0.615 ps | build/cmos/model_slow_2   |

w3 lowered the cml2cmos edge by only 3% more than v1, while its heavier load slowed the div2
edge that drives it, and it draws more power. In the w3 run the div2_iq held edge also changed
from 326 fs to 81 fs (C 50.5 to 78.8 fF) with no change in that block, so the 0.02 ps between the
two totals is not a measure of the converter. v1 was kept.

## 6 Figures

The held cml2cmos edge of the final design at each corner is given in the next table (model
bench, schematic with div2_iq extracted).

| Corner | Slew (V/ns) | Window (ps) | C (fF) | Si 1 GHz (A^2/Hz) | Si 1 MHz (A^2/Hz) | Edge rms (fs) | Run                   |
|--------|-------------|-------------|--------|-------------------|-------------------|---------------|-----------------------|
| slow   | 21.23       | 56.5        | 15.46  | 7.25e-21          | 2.16e-19          | 1379          | build/cmos/model_slow |
| typ    | 35.43       | 35.8        | 14.75  | 2.00e-20          | 3.93e-19          | 1145          | build/cmos/model_typ  |
| fast   | 54.92       | 24.3        | 14.52  | 6.37e-20          | 7.65e-19          | 1103          | build/cmos/model_fast |

The loop figures at each corner are these. CPU time is that of the whole bench, one ngspice
process at a time.

| Corner | Jitter (ps) | Feedback dividers (ps) | Detector (ps) | Bench CPU (s) | Run                   |
|--------|-------------|------------------------|---------------|---------------|-----------------------|
| slow   | 0.629       | 0.427                  | 0.088         | 463           | build/cmos/model_slow |
| typ    | 0.448       | 0.306                  | 0.055         | 418           | build/cmos/model_typ  |
| fast   | 0.502       | 0.435                  | 0.037         | 543           | build/cmos/model_fast |

The old design was also run at typ (run build/cmos/model_typ_base, 400 s). Its cml2cmos edge
gave 2187 fs at 17.05 V/ns, the feedback dividers 0.726 ps and the jitter 0.792 ps, so the
change lowers the edge by 1.9 at typ and by 2.0 at slow. The old design was not run at fast.

The cml2cmos edge is still the largest divider entry at every corner. The div2 entries are
715 and 805 fs at slow and 165 and 467 fs at typ. At fast the div2 to 1/8 entry reads 1089 fs
with a held capacitance of only 3.79 fF, against 19 to 26 fF at the other corners, which points
at that held deck rather than at the div2.

The divchain bench gave every edge at every corner, with a division by 32.0 at both tank swings,
as the next table shows (schematic with div2_iq extracted). d3 peak is the peak single-ended
swing of the 1/8 div2 output that drives the converter, at the smaller and larger tank swing.

| Design | Corner | Converter power (mW) | d3 peak (V)   | Ratio          | Bench CPU (s) | Run                           |
|--------|--------|----------------------|---------------|----------------|---------------|-------------------------------|
| Before | slow   | 0.096                | 0.104, 0.105  | 31.99, 31.99   | 104           | build/cmos/divchain_slow_base |
| After  | slow   | 0.243                | 0.097, 0.098  | 32.00, 32.00   | 113           | build/cmos/divchain_slow      |
| After  | typ    | 0.314                | 0.104, 0.104  | 32.00, 32.00   | 103           | build/cmos/divchain_typ       |
| After  | fast   | 0.442                | 0.107, 0.107  | 32.00, 32.00   | 126           | build/cmos/divchain_fast      |

The larger coupling capacitors take 7% of the div2 swing at slow. Every HBT stress row of the
divchain bench was met at the three corners.

## 7 Not run

The iqdiv, tspc and loop benches were not run on the new converter, and the model bench ran
once a corner with no mismatch samples beyond its own pump draws.
