# Pump noise and switch matching

## Failure

The pump and filter resistor set an in-band phase noise near -105 dBc/Hz at 1 MHz from the
12.8 GHz carrier (-102.4 dBc/Hz at slow), against the -112 dBc/Hz of the row pump_noise. The
figures are the pump and filter resistor parts of the model bench's lane-clock noise, referred to
the oscillator (model bench of the CI run on 6dca29d, schematic).

## Cause

A .noise run of vctrl with both pump sides on, each device's share listed, shows the replica
branch carrying three quarters of the noise current at 1 MHz (node noise deck of the same run,
typ, code 3, 0.637 V, schematic). The replica amplifier copies the replica's own noise onto the
source at the ratio of scales, so the quarter-scale replica added four times its noise power. Its
loop crosses over near 50 MHz, so nothing filters it in the loop's band.

| Device | Share at typ (%) |
|---|---|
| Replica source XRP0 | 55 |
| Replica sink XRN0 | 21 |
| Output source XMP0 (lv, on vdd, 0.15 V of headroom) | 14 |
| Output sink XMN0 | 5 |
| Binary legs and the rest | 5 |

The noise of ibias itself cancels, because it reaches the sink directly and the source through
the replica sink.

## Fix

Each step was judged on the same node noise deck with the new pump spliced in (typ, slow and
fast, schematic). The table gives the noise current density at 1 MHz with both sides on, in
A^2/Hz.

| Pump | typ | slow | fast |
|---|---|---|---|
| As before | 2.80e-23 x 10 | 2.57e-23 x 10 | 3.00e-23 x 10 |
| Replica at full scale | 1.13e-22 | 1.04e-22 | 1.21e-22 |
| Source on vcc (hv, 0.6 V overdrive, cascoded) | 4.96e-23 | 4.50e-23 | 5.32e-23 |
| Replica at twice the output's scale | 3.74e-23 | 3.40e-23 | 4.01e-23 |
| Sink mirrors 4 um long, with the replica at twice | 2.86e-23 | 2.66e-23 | 2.98e-23 |
| Replica at four times the output's scale | 2.43e-23 | 2.26e-23 | 2.55e-23 |

The source moved to vcc as an sg13_hv_pmos of 96 um2 at 0.6 V of overdrive, with an hv cascode
whose gate (vpc) sits a source vsg and 0.6 V below vcc. The source now stays saturated up to
1.1 V on vctrl, and the small cascode drain is the only capacitance on sp besides the switches.
The replica amplifier's loads became sg13_hv_nmos, because vbp sits near 1.3 V. The replica at
four times the output's scale draws about 0.55 mA from vcc.

The model bench gives the figures below for the pump at four times (CI run on 833a0c1,
schematic). The row is met at typ and fast and missed at slow by 1.4 dB. The worst point of
every corner is at 0.3 V, and at slow it is also the lowest pump code, where the pump is on for
9.8% of the cycle against 6.9% at typ and 5.0% at fast.

| Corner | Pump and filter resistor at 1 MHz (dBc/Hz) | Worst point | Jitter at the lanes (ps) |
|---|---|---|---|
| typ | -113.4 | band 19, code 2, 0.3 V | 0.352 |
| slow | -110.6 | band 29, code 1, 0.3 V | 0.484 |
| fast | -115.8 | band 13, code 3, 0.3 V | 0.419 |

The replica at twice the output's scale gave -112.8 dBc/Hz at typ and -110.0 dBc/Hz at slow
(runs build/pump/model_typ and model_slow, schematic). The filter resistor alone gives about
-117.6 dBc/Hz at slow, so the pump must reach about -114 dBc/Hz there. The remaining step is a
shorter reset pulse at slow, which sets the pump's on-time. A detector with a reset path skewed
towards its start edge was tried (see the note on static phase error over mismatch samples), but
it broke the charge step at fast with the longer dn switches and was not kept. Raising the pump
current with the filter rescaled was not tried, because vtune_force_error already reads
17.4 mV of its 20 mV at fast with the pump fighting at full current.

## Switch matching

The cascode also cut the up switches' share of the static phase error, since a threshold step
between the two switches of a pair now moves only the small sp node. The dn pair still sees the
sink's mirror drains. Each device offset by its 1 sigma of threshold alone (point deck, typ,
code 6, 0.45 V, schematic) gave 0.9 ps for each dn switch at 3 um by 0.13 um, and the idle
buffer's first-stage loads gave 0.9 ps and 0.6 ps. The dn switches and their replica went to
0.26 um at the same w/l, and the buffer's loads and output device to 1 um at the same w/l, which
left no pump device above 0.65 ps. Making the up switches 0.26 um long as well moved the nominal
error to -4.3 ps at typ and broke the charge step at fast (-0.53 fC), because the detector's
drivers no longer turn them fully on, so they stay at 0.13 um.

The pfdcp bench on this pump with the detector as drawn gives the figures below (CI run on
833a0c1, nominal and ten samples each, schematic). Every dead-zone and slew row is met.

| Corner | Nominal (ps) | Worst sample (ps) | Smallest charge step (fC) | Largest slew error (fC) |
|---|---|---|---|---|
| typ | 2.73 | 15.21 | 0.627 | 1.044 |
| slow | 5.55 | 17.31 | 0.493 | 1.219 |
| fast | 2.86 | 12.04 | 0.272 | 0.935 |

## With the detector sized for matching

The detector's edges were later sized for matching (see the note on detector edges sized for
matching). Its reset loop is a little slower, and at slow the pump's on-time at the worst lock
point rose from 9.8% to 10.9% of the cycle. The model bench at slow then gave -110.2 dBc/Hz
(model slow, schematic, run outside CI), and the CI run on c36b017 gave -113.0, -110.3 and
-115.4 dBc/Hz at typ, slow and fast, so the row stays unmet at slow.
