# Static phase error over mismatch samples

## Failure

static_phase_error is missed at every corner by two of the ten mismatch samples. The table gives
the row at each corner (pfdcp, nominal and ten samples each, schematic).

| Corner | Nominal (ps) | Samples (ps) | Sample 8 (ps) | Sample 9 (ps) |
|---|---|---|---|---|
| typ | 2.1 | 3.6 to 21.5 | 21.5 | 17.1 |
| slow | 7.8 | 6.2 to 28.4 | 28.4 | 23.5 |
| fast | 2.3 | 2.4 to 17.0 | 17.0 | 15.4 |

Before the balance window was widened (see pfd-sweep-balance-window), slow sample 8 gave no
value at all.

## Cause

The error of a sample changes little with the pump code (typ sample 8: 14.1 ps to 21.5 ps at
codes 0, 6 and 15), so it acts mostly as a timing offset between the up and dn currents. The
pump currents of that sample differ by 1.6%. Edge times at half the supply were read at code 6
and 0.6 V in the third cycle after the operating point (pfdcp point deck with added measures,
typ, schematic). The table lists them as the ref side less the fb side.

| Quantity | Nominal | Sample 8 | Sample 9 |
|---|---|---|---|
| Net charge a cycle (fC) | -0.28 | -2.89 | +1.54 |
| refb fall, first input inverter (ps) | 0.0 | 4.5 | -1.2 |
| clkr rise, second input inverter (ps) | 0.0 | 6.8 | -2.9 |
| Sampler output ui rise (ps) | -2.8 | 6.7 | -7.0 |
| upb width less dn width (ps) | -17.0 | -29.5 | -6.7 |
| idle less vctrl, between pulses (mV) | 1.3 | -2.2 | 9.4 |

In sample 8 the minimum-size input inverters (0.5 um by 0.13 um NMOS) delay ref by 6.8 ps
before the samplers, and the output drivers and switches add about 5 ps more. In sample 9 the
samplers add 4 ps, and the offset of the idle buffer reaches 9.4 mV. Each swap of a switch pair
between idle and vctrl then moves the charge of the source and sink nodes at that offset into
vctrl.

## Attempt 1

Two sizings of the detector were run on the point deck of the same samples at code 6 and 0.6 V,
and were not kept in the circuit (pfdcp point deck with copies of the cells, typ, schematic).
The table gives the net charge a cycle in fC.

| Detector | Nominal | Sample 8 | Sample 9 |
|---|---|---|---|
| As drawn | -0.28 | -2.89 | +1.54 |
| Input inverters four times wider | -0.28 | -2.33 | +1.37 |
| Every device four times wider | -0.91 | -2.67 | +0.66 |

With every device four times wider the samples lie -1.76 fC and +1.57 fC from the nominal
charge, against -2.61 fC and +1.82 fC as drawn, and the nominal charge itself moves by
-0.63 fC. A four times larger area halves the mismatch, so the detector carries about 1.7 fC of
the offset of sample 8 and 0.5 fC of sample 9. The rest, about 0.9 fC and 1.3 fC, lies in the
pump, where the offset of the idle buffer and the charge injection of the steering switches are
the candidates.

## Screening

Each sizing below was first run on point decks made by the bench's own deck function, at code 6
and 0.6 V, code 0 and 0.9 V and, for the last ones, code 6 and 0.9 V, for the nominal and the ten
samples of a corner. The static error was taken from the net charge and the nominal code current
(100 uA or 137.5 uA), so it differs from the bench by the current error of the sample. The kit
draws mismatch for each instance in netlist order, and none of these sizings adds or removes an
instance, so a sample number is the same draw in every sizing. Turning off the mismatch of one
instance (mm_ok=0) also removes its draws and shifts those of every later instance, so it was used
only on the last devices of the pump.

The screening gave four results (point decks, typ and slow, schematic):

1. Four times the gate area of the steering switches (XSU1, XSU2, XSD1, XSD2) cut the largest
   pump-only error at typ from 18.3 ps to 6.6 ps. Four times the area of the mirrors, the source,
   the replica amplifier or the bit switches changed no sample by more than 2 ps.
2. The idle buffer's offset moves the error. A 10 mV source placed in series with its vctrl
   input moved the error of the nominal by 3.7 ps at code 6 and 0.6 V, and removed 9 ps of sample
   9 at code 0 and 0.9 V (slow). This was read as the largest share of the rest, which the
   device-by-device runs below do not bear out. Its offset with the pump idle spreads by about 4 mV (7.6 mV in
   sample 9), and comes mostly from the first-stage loads (XB1L, XB1M) and then the input pair.
3. The pull-up of the up driver (XMUA5) moves every sample together, by about 3.5 ps per um of
   width, so it re-centres the nominal after a change of the switch gates.
4. The code 0 point at 0.9 V reacts strongly to the up switch. At vdd 1.14 V the source has
   little drop left there, and its current then follows the switch drop, which the replica only
   copies to within the mismatch of XRSU.

## Attempt 2

The detector's input inverters and both samplers were made four times wider, which halves their
threshold spread. Both stages of each input path and the clock gates they drive were scaled
together, so the edges keep their speed. The steering switches and the replica switches kept
their w/l and got twice the length, which halves both their threshold spread and the share of
the kit's length spread (2 nm each instance). XMUA5 went from 5 um to 6 um to restore the
nominal charge. The reset path and the output drivers were left as they were.

The table gives the rows at each corner (pfdcp, nominal and ten samples each, schematic, runs
build/pump2/a2_typ, a2_slow and a2_fast). The worst sample is 9 at every corner.

| Corner | Nominal SPE (ps) | Samples (ps) | Sample 8 (ps) | Sample 9 (ps) | Icp up/dn code 6 (uA) | CPU (s) |
|---|---|---|---|---|---|---|
| typ | 7.2 | 5.3 to 20.6 | 10.3 | 20.6 | 139.45 / 139.97 | 913 |
| slow | 7.8 | 3.4 to 21.9 | 12.4 | 21.9 | 125.16 / 125.17 | 932 |
| fast | 6.2 | 4.9 to 17.7 | 8.2 | 17.7 | 157.46 / 157.68 | 927 |

The nominal still meets the dead-zone and slew rows at every corner (smallest charge step
0.22 fC, 0.53 fC and 0.75 fC, slope ratio 108 %, 103 % and 124 %, slew error 1.19 fC, 1.19 fC and
1.03 fC). The samples are worse than with the old switches: fast samples 6, 9 and 10 have a
negative charge step (down to -0.24 fC), and typ sample 9 has a slew error of 1.43 fC. The pump
current at code 6 rose by 2.2 % (up) and 1.8 % (dn) against the old design at typ, and lies 1.4 %
and 1.8 % above the loop's 137.5 uA.

## Attempt 3

On top of attempt 2, the idle buffer's first stage was given more area: the input pair XB1P and
XB1N went from 40 um by 0.5 um to 80 um by 1 um, and the loads XB1L and XB1M from 4 um by 0.5 um
to 16 um by 2 um, at the same w/l. The table gives the rows at each corner (pfdcp, nominal and ten
samples each, schematic, runs build/pump2/a3_typ, a3_slow and a3_fast).

| Corner | Nominal SPE (ps) | Samples (ps) | Worst sample (ps) | Nominal slew error (fC) | CPU (s) |
|---|---|---|---|---|---|
| typ | 8.0 | 3.5 to 18.0 | 18.0 (10) | 2.90 | 925 |
| slow | 6.2 | 4.1 to 17.7 | 17.7 (9) | 2.34 | 941 |
| fast | 6.4 | 3.5 to 11.0 | 11.0 (1) | 3.14 | 953 |

The static error improved at every corner and was met at fast, but pump_slew_charge was missed at
every corner. The likely cause, not checked on its own, is the larger input pair on vctrl, which
slows the buffer, so that idle lags vctrl while it slews. At fast the up current at code 6 also
rose to 161.30 uA against 157.68 uA down.
The input pair was therefore returned to 40 um by 0.5 um, and only the larger loads were kept.

With the loads alone (runs build/pump2/a3b_typ, a3b_slow and a3b_fast, ten samples each,
schematic) the samples reached 18.5 ps at typ (sample 3), 26.3 ps at slow (sample 9) and 16.2 ps
at fast (sample 4), and typ sample 3 and fast sample 3 had a negative charge step. The nominal runs
of that set had not finished when it was judged. The loads at 2 um no longer match XB2N at
0.5 um, which shifts the buffer's own offset. This is worse than attempt 2 at slow, so the idle
buffer was returned to its attempt 2 sizes.

## Device sensitivities

The review of the loop at every corner (Azote-Quad design review findings, section 5) measured
the error that each device gives when it alone is offset by its 1 sigma of the kit's mismatch,
its length spread included (pfdcp point deck, typ, code 6 and 0.6 V, schematic, one device offset
at a time). The table gives the four largest.

| Device | Error at 1 sigma (ps) |
|---|---|
| dn output switch (XSD1) | 3.3 |
| NMOS of the ref input inverter | 2.8 |
| up output switch (XSU1) | 2.5 |
| idle buffer | 0.24 per mV of offset, about 1 |

Summed in power over every device, the detector and pump give about 8 ps at 1 sigma, so the worst of ten
samples lies near 14 ps before the spread over the window. The steering switches are 0.13 um
long, so their share is mostly the length spread. At 0.24 ps per mV, the 9.4 mV idle offset of
sample 9 in the table under Cause accounts for about 2.3 ps of the 17.1 ps that the row gives
it at typ.

## Device sensitivities before the pump rework

The pfddevices bench (make pfd-devices) runs the pfdcp point deck at code 6 and 0.6 V once with
the kit's plain models and once for each MOS device of the detector and the pump and each of
four parameters, with only that device on a copy of the kit's subcircuit. The copy takes its
offset at +1 sigma of the kit's mismatch: delvto and factuo by the kit's constant over the root
of the gate area, l by 2 nm and w by 4 nm (3 nm and 3 nm for the hv devices). A device's figure
is the root sum of squares of its four shifts from the nominal error. Every deck uses the
nominal pump current at code 6 (136.98 uA). The resistors and capacitors of the pump and the
devices of the bias block, the filter and vtune are not offset. Only the positive side was run,
so the sign of a column is that of a +1 sigma shift.

The run was made on the schematic at typ (bench pfddevices, build/pfd-devices/spec/pfddevices/typ,
422 decks, 1345 s of CPU and 677 s of wall time on two ngspice processes). The nominal error is
2.059 ps, and the subcircuit copy at zero offset gives it exactly. The table lists the fifteen
largest of the 104 devices.

| Device | Model | delvto (ps) | factuo (ps) | l (ps) | w (ps) | 1 sigma (ps) |
|---|---|---|---|---|---|---|
| XMFI2, fb input inverter NMOS | lv nmos | -1.968 | 1.142 | -0.143 | 0.240 | 2.292 |
| XMRI2, ref input inverter NMOS | lv nmos | 2.015 | -0.720 | 0.084 | -0.705 | 2.254 |
| XSD1, dn output switch | lv nmos | -1.681 | 0.322 | 0.292 | 0.050 | 1.737 |
| XSD2, dn idle switch | lv nmos | 1.538 | -0.287 | -0.288 | -0.047 | 1.591 |
| XSU1, up output switch | lv pmos | 0.642 | -0.155 | 1.090 | -0.021 | 1.275 |
| XRN0, replica sink fixed leg | lv nmos | 1.219 | -0.167 | 0.097 | -0.063 | 1.236 |
| XMUA3, up delay pair PMOS | lv pmos | 0.545 | -0.185 | 1.062 | -0.075 | 1.211 |
| XSU2, up idle switch | lv pmos | -0.586 | 0.143 | -1.014 | 0.018 | 1.180 |
| XMDA2, dn delay pair NMOS | lv nmos | -0.929 | 0.381 | 0.014 | 0.136 | 1.013 |
| XMUA2, up delay pair NMOS | lv nmos | 0.954 | -0.297 | -0.010 | -0.100 | 1.004 |
| XMD4, fb sampler second stage PMOS | lv pmos | 0.244 | -0.098 | 0.934 | -0.046 | 0.972 |
| XMD7, fb sampler output inverter PMOS | lv pmos | -0.332 | 0.122 | -0.892 | 0.034 | 0.961 |
| XMRI3, ref second inverter PMOS | lv pmos | 0.278 | -0.192 | 0.884 | 0.000 | 0.947 |
| XMFI3, fb second inverter PMOS | lv pmos | -0.384 | 0.122 | -0.856 | 0.004 | 0.946 |
| XMU4, ref sampler second stage PMOS | lv pmos | -0.243 | 0.117 | -0.871 | 0.031 | 0.912 |

Summed in power, the 104 devices give 6.21 ps at 1 sigma, 4.98 ps from the 58 of the detector
and 3.71 ps from the 46 of the pump. By group, the eight devices of the input inverters give
3.52 ps, the four steering switches 2.93 ps, the replica branch and amplifier 1.76 ps and the
idle buffer 1.15 ps. The budget of the detector and pump rework (Azote-Quad architecture,
sections 3 and 5) is 2.3 ps at 1 sigma. Mirrored devices give shifts of nearly equal size and
opposite sign (XSD1 and XSD2, XB1P and XB1N, XMRI2 and XMFI2), which is what a linear response
to the offsets would give. Linearity was not checked in any other way.

These figures disagree with those of the review of the loop at every corner (Design review of
the architecture, section 6). The dn output switch gives 1.74 ps against 3.3 ps, and the up
output switch 1.28 ps against 2.5 ps, about half in each case. The ref input NMOS gives 2.25 ps
against 2.8 ps, and its fb twin (2.29 ps), which the review does not list, is the largest device
of all. Only the idle buffer agrees, at 1.15 ps against about 1 ps. The power sum is 6.2 ps
against about 8 ps. The review put the steering switches' share mostly on the length spread.
That holds for the up switches (XSU1, 1.09 ps of l), but delvto carries most of the dn switches'
share. The runs behind the review's figures were not available here, so the cause of the
difference is not known.

## Attempt 4

The pump was reworked for its noise (see the note on the pump's noise and switch matching), and
the same change served the static error. The source moved to vcc with a cascode, so sp carries
only the cascode drain and the switches, and a threshold step between the up switches moves
little charge. The dn switches and their replica went from 0.13 um to 0.26 um at the same w/l,
and the idle buffer's first-stage loads and output device from 0.5 um to 1 um at the same w/l.
Each device offset by its threshold's 1 sigma alone (point deck at code 6 and 0.45 V, typ,
schematic) then left no pump device above 0.65 ps. Up switches of 0.26 um as well moved the
nominal error to -4.3 ps at typ and broke the charge step at fast, so they stay at 0.13 um.

The table gives the rows on the reworked pump with the detector as before (CI run on 833a0c1,
nominal and ten samples each, schematic).

| Corner | Nominal (ps) | Samples (ps) | Worst sample |
|---|---|---|---|
| typ | 2.73 | 2.05 to 15.21 | 8 |
| slow | 5.55 | 2.35 to 17.31 | 8 |
| fast | 2.86 | 1.49 to 12.04 | 8 |

A detector with its input inverters at 0.26 um and larger, each sampler device split into four
instances and a reset path skewed towards its start edge was measured beside it. On the earlier
pump it gave 7.4 ps nominal and 13.4 ps for the worst of ten samples at typ, and 15.4 ps in one
slow sample (pfdcp, schematic, runs outside the tree). With the reworked pump it lost the
monotonic charge step at fast (-0.80 fC nominal), because its shorter reset no longer turns the
longer dn switches fully on. With the reworked pump and the dn switches back at 0.13 um it gave
14.0 ps at typ and 17.6 ps at slow for the worst sample. Neither was kept.

## Attempt 5

The detector's timed edges were sized for matching: the input inverters' NMOS at six times the
area, every PMOS on a timed edge split into four instances so that four draws of the length
spread average, the delay pairs' NMOS at twice the area (see the note on detector edges sized
for matching). That met the row at typ and fast and left slow at 15.9 ps, at code 0 and 0.3 V,
where the idle buffer's offset dominates; its input pair went from 0.5 um to 0.75 um (see the
note on the idle buffer at the bottom of the window). The table gives the rows with both changes
(pfdcp, nominal and ten samples a corner, schematic, run outside CI with signoff sim).

| Corner | Nominal (ps) | Samples (ps) | Worst sample |
|---|---|---|---|
| typ | 5.33 | 4.07 to 12.27 | 3 |
| slow | 4.54 | 2.83 to 12.69 | 3 |
| fast | 9.09 | 2.40 to 9.11 | 3 |

## Device sensitivities after attempt 5

The pfddevices bench was run again on the design of attempt 5 (typ, code 6 and 0.6 V, schematic,
538 decks, 2551 s of CPU on five ngspice processes, run outside CI). It gives 10.59 ps summed in
power over 133 devices, 10.41 ps of it from the 82 of the detector and 1.97 ps from the 51 of the
pump, against 6.21 ps before the pump rework. The table lists the largest and the devices named
in the review.

| Device | delvto (ps) | factuo (ps) | l (ps) | w (ps) | 1 sigma (ps) |
|---|---|---|---|---|---|
| XMFI2, fb input inverter NMOS | -0.999 | -2.879 | -0.244 | 0.481 | 3.095 |
| XMA4, reset AND gate NMOS | -0.884 | -1.731 | 0.382 | 0.209 | 1.991 |
| XMRI2, ref input inverter NMOS | 0.720 | -0.685 | 0.420 | 0.829 | 1.361 |
| XSD2, dn idle switch | 0.975 | -0.095 | 0.943 | -0.006 | 1.359 |
| XSU1, up output switch | 0.199 | -0.043 | -0.564 | 0.001 | 0.599 |
| XSD1, dn output switch | 0.384 | 0.099 | -0.072 | 0.005 | 0.403 |

This run does not measure the design's spread. Shifts that should be near zero are not: the w
shift of wide devices reads up to 0.97 ps, the four instances of XMD4 give 0.73 to 0.81 ps for
each of the four parameters alike, and mirrored devices (XMFI2 and XMRI2) differ by a factor of
two. A point deck with the new detector thus carries about 1 ps of numerical error from one
small change of a device to the next, which the copy at zero offset, an identical deck, cannot
show. The ten samples of pfdcp, which draw every device at once, are the measure of the design;
the table above stands as the run gave it. The pump's devices at code 0 and 0.3 V, slow, are in
the note on the idle buffer at the bottom of the window.

## Fresh draws at the bottom of the window

### Failure

Twenty mismatch draws beyond the ten that static_phase_error runs read up to 21.8 ps at slow and
25.7 ps at ff, 1.26 V, 125 C, at pump code 0 and 0.3 V, against 15 ps, while the ten samples of the
row passed. The row static_phase_error_draws now holds that point to 15 ps on thirty draws, the
first ten of them the row's own, at slow and at ff, 1.26 V, 2.625 V and 125 C (pfddraws, one draw
a run). On the design before this change it read 21.24 ps at slow (draw 27, mean 2.6 ps, sigma
9.4 ps, 5 of 30 over 15 ps) and 19.17 ps at ff and 125 C (draw 7, mean -2.5 ps, sigma 7.6 ps, 2 of
30 over), with a fit of five held skews from -40 to +40 ps (schematic, runs outside the tree).

### Cause

Three things, each measured on the thirty draws at slow, code 0 and 0.3 V (schematic, runs outside
the tree).

1. The bench. pfdcp turned each point's net charge at zero skew into ps with the pump current
   measured at 0.6 V. The charge a ps of skew is lower than that current, and lowest at the
   bottom of the window: 0.064 fC/ps at code 0 and 0.3 V at slow against a current of 90 uA
   at 0.6 V, and 0.081 fC/ps at 0.6 V (held-skew decks, slow, nominal). A point's error was
   read about 30% small at 0.3 V. Sample 3 at slow, the worst of the CI run on dcfc334 at
   11.16 ps over the whole window, reads 20.35 ps at code 0 and 0.3 V from held skews. Each
   static error point now holds the skew at -20 and +20 ps and takes the skew at which the
   line through their charges crosses zero, so no current stands in for the slope.
2. The idle buffer. At 0.3 V the sink's mirror leaves saturation (83 uA at 0.3 V against
   90 uA at 0.6 V at slow, DC) and its drain carries a large share of its gate capacitance, so
   each millivolt between idle and vctrl moves about 0.14 fC a cycle into vctrl. Across the
   draws the error fell 2.2 ps for each millivolt of idle above vctrl (correlation -0.75,
   sigma of the offset 3.2 mV), about 7 ps of the 9.4 ps sigma. With idle an ideal copy of
   vctrl the sigma fell to 6.6 ps, and at 0.6 V, where the sink stays saturated, the same
   draws spread by 5.0 ps with no correlation to the offset.
3. The rest, about 6 ps at 1 sigma, is the detector and the pump's current mismatch during the
   overlap of the up and dn pulses, about 400 ps at the switch gates at slow.

The split groups of the detector (four instances of each timed PMOS) drew four length spreads
where the drawn block will have one, so the figures above are also a little low.

### Attempt 6: the idle buffer's first stage at four times

The first stage got four times its current (400 uA tail) and four times the width of its input
pair and loads at the same lengths, so its offset halves and its speed stays; the Miller
capacitor went to four times (0.23 pF). The second stage's device (40 um by 1 um) now runs at
the loads' current density. With the detector as before, the row read 13.62 ps at slow (mean
2.7 ps, sigma 6.7 ps, offset sigma 2.0 mV) and 15.43 ps at ff and 125 C (draw 28, mean -3.8 ps,
sigma 5.4 ps, 1 of 30 over). pfdcp's nominal runs kept every dead-zone and slew row (least
charge step 0.53, 0.65 and 0.79 fC, slope ratio 119.6%, 116.8% and 142.3%, slew error 0.25,
0.21 and 0.41 fC at typ, slow and fast).

### Attempt 7: the detector netlisted as it will be extracted

Each group of four parallel PMOS instances became one instance of four fingers with the same
width, as an extraction that merges the fingers will give it, so the kit draws one length
spread a device. With the buffer of attempt 6 the row read 18.55 ps at slow (draw 17, mean
6.0 ps, sigma 7.5 ps, 1 of 30 over) and 14.69 ps at ff and 125 C. The instance count changed, so
these are other draws than attempt 6's. Two detector sizings were tried on top and not kept
(slow, thirty draws each): every PMOS on a timed edge at 0.26 um, twice as wide, gave 20.86 ps
(sigma 9.1 ps), since the slower edges weigh every threshold spread more; every device twice as
wide gave 19.38 ps (mean 9.2 ps, sigma 6.5 ps). On this design the DC gap between up and dn
current at code 0 and 0.3 V spreads by 0.33% and explains about 2 ps of the sigma (about
6.8 ps a percent), and the idle offset, at a sigma of 1.4 mV, about 4 ps; 5.6 ps remain.

### Attempt 8: no delay in the reset path

The two inverters that delayed the AND of up and dn before the reset NAND were removed, so the
reset path has no delay of its own and the pulses overlap for less time. The row then read
12.92 ps at slow (draw 25, mean 1.7 ps, sigma 5.5 ps) and 8.74 ps at ff and 125 C (draw 30, mean
-1.1 ps, sigma 4.9 ps), met at both. pfdcp's nominal runs keep the dead-zone rows with the
shorter pulse: least charge step 0.64, 0.64 and 0.84 fC, slope ratio 123.0%, 117.2% and 148.6%,
slew error 0.33, 0.35 and 0.52 fC at typ, slow and fast.

The larger input pair of attempt 6 put 0.14 pF more of the pump on vctrl (0.24 pF against
0.10 pF at 10 MHz, typ), and the model's peaking at slow rose from 1.11 dB to 1.49 dB against
1.5 dB (model, three corners, schematic, run outside the tree). lpf's C2 was then drawn 0.14 pF
smaller (0.17 pF), so vctrl carries the same 0.8 pF, and the model gave 1.08 dB at slow. The pump
and filter resistor noise at slow rose from -110.2 dBc/Hz to -111.6 dBc/Hz with the shorter
pulses, still short of -112 dBc/Hz.

## Status

With the design of attempt 8 and C2 redrawn, static_phase_error and static_phase_error_draws are
met at every corner that they run. The whole CI run on 2ddc7e3 gives 10.52, 11.54 and 14.46 ps
for the worst of ten samples at typ, slow and fast (sample 6 at each; mean 5.35, 5.86 and
7.82 ps, sigma 2.71, 2.66 and 3.77 ps), and at code 0 and 0.3 V over thirty draws 13.51 ps at
slow (draw 25, mean 2.22 ps, sigma 5.64 ps) and 8.39 ps at ff and 125 C (draw 30), with the
dead-zone and slew rows met (pfdcp and pfddraws, schematic). Redrawing C2 moved fast sample 6
from 13.26 ps to 14.46 ps, so the fast corner keeps only 0.54 ps of margin, and its nominal
error (7.53 ps, the largest over the window) sets most of it: re-centring the fast corner is
the next step. The detector is still the larger part of the spread, and its timed PMOS at
0.13 um keep their length spread, which the design review's rule of 0.26 um for timed edges
(G4) would halve; at 0.26 um with the present stage sizes the slower edges cost more than the
length spread gave back (attempt 7).
