# model: jitter at the lane clocks

## 1 Method

The model bench takes its jitter figure at the lane clocks, the outputs of the two cml_buf
instances loaded with 150 fF a phase, and prints the worse of the I and Q lanes. Noise reaches a
lane by three paths. The oscillator's phase, halved by div2_iq, passes the loop's high-pass, and
the pump, filter resistor, vtune and varactors reach it through the loop from vctrl, as before.
The feedback dividers (the I edge of div2_iq among them) and the detector pass the loop's
low-pass, as before. Each lane then adds the held-edge noise of its own div2_iq output and of its
own cml_buf, with no loop filtering. All parts are given as phase noise of the 6.4 GHz lane
clock, so the parts that come through the oscillator are a quarter of their power at 12.8 GHz
and their time jitter is unchanged.

The chain run (run `chain`) now also writes the buffer outputs and the buffers' inner nets.
Three held edges are added to the seven of the note on divider and detector noise. The table
lists them.

| Run    | Block held        | Edge                                          | Load                                   |
|--------|-------------------|-----------------------------------------------|----------------------------------------|
| edge_7 | div2_iq, Q output | first qp-qn crossing after the held I edge    | as edge_4: div2, dummy div2, both buffers with 150 fF a phase |
| edge_8 | cml_buf I         | first outip-outin crossing after the I edge   | 150 fF on each output                  |
| edge_9 | cml_buf Q         | first outqp-outqn crossing after the Q edge   | 150 fF on each output                  |

A buffer deck holds its buffer at the output crossing with the inputs at the values that div2_iq
drives there in the chain run and its bias from its own copy of the bias block (ibufi or ibufq).
The I lane reuses the div2_iq I edge of edge_4.

The white variance of a held edge is new at every edge. The detector uses an fb edge once a
reference cycle, so a detector-referred edge of variance s^2 becomes a density 2 s^2 / f_ref
over zero to half the reference. The receiver uses every rising edge of a lane clock, so a lane
edge becomes 2 s^2 / 6.4 GHz, sixteen times thinner. The slow part of an edge is a density
already and does not depend on the rate. Over 10 kHz to 100 MHz a white edge of 1 ps rms thus
gives 0.707 ps at the reference rate and 0.177 ps at the lane rate. A measurement that averages
both edges of the lane clock would read half this white power.

The I edge of div2_iq is counted twice, through the loop and at the I lane, and the two are
summed in power. Its slow part is the same noise on both paths and the loop partly cancels it at
the I lane, so the sum counts that part in full.

## 2 Check against the loop's filtering

The loop's low-pass passes a tenth to a twelfth of a flat density over the band, which agrees with
the 9 to 17 expected for a bandwidth of 5 to 10 MHz. The lane's faster sampling takes a further
factor of 16, so the same white edge gives a little less power at the lane than through the
loop. The next table gives the ratios at the worst lock point of each corner (model bench,
schematic with div2_iq extracted, runs build/jitter/typ, slow and fast).

| Corner | Bandwidth (MHz) | Flat density, unfiltered over filtered | The same, over 16 | div2_iq I edge, lane over loop (power) |
|--------|-----------------|----------------------------------------|-------------------|----------------------------------------|
| typ    | 7.17            | 11.7                                   | 0.73              | 0.73                                   |
| slow   | 6.90            | 12.0                                   | 0.75              | 0.78                                   |
| fast   | 7.79            | 10.8                                   | 0.67              | 0.67                                   |

## 3 Figures

The figures at typ before and after the change are given below (model bench, typ, -j 1, runs
build/jitter/before_typ on the previous bench and build/jitter/typ). The worst lock point is band
24 at 407.80 MHz and 0.508 V in both.

| Source                      | Before, at the oscillator (ps) | After, at the worse lane (ps) |
|-----------------------------|--------------------------------|-------------------------------|
| Oscillator                  | 0.108                          | 0.108                         |
| Pump                        | 0.293                          | 0.293                         |
| Filter resistor             | 0.053                          | 0.053                         |
| vtune, varactors, idle pump | 0.010                          | 0.010                         |
| Feedback dividers           | 0.285                          | 0.285                         |
| Detector                    | 0.054                          | 0.054                         |
| div2_iq at the lane         | not counted                    | 0.078                         |
| cml_buf at the lane         | not counted                    | 0.027                         |
| Total                       | 0.430                          | 0.438                         |

The I and Q lanes agree to the digits printed at every corner. The jitter row reads 0.438,
0.618 and 0.454 ps at typ, slow and fast (runs build/jitter/typ, slow and fast), against the
1.5 ps limit. div2_iq and cml_buf together give 0.082 to 0.083 ps at the lanes, inside the
0.10 ps that the plan's jitter budget allows them. The other model figures did not move. At typ
bandwidth, peaking, spur, lock time and table gap equal those of run build/jitter/before_typ to
the digits printed, and at slow and fast bandwidth, peaking and spur equal the datasheet's
figures to the digits given there.

The three added decks cost about 25 CPU seconds a run, most of it the div2_iq Q deck (18 to 19 s,
as the I deck). The bench took 461, 473 and 586 CPU seconds at typ, slow and fast, against 433
s at typ before.

## 4 Caveats

The held inputs are ideal sources, so the buffer deck leaves out div2_iq's output impedance at
the buffer's inputs. The window of swing over slew is kept, which makes the white part of each
edge pessimistic by about 2 in power, as the note on divider and detector noise explains.
