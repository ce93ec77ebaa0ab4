# The idle buffer's offset at the bottom of the window

## Failure

With the detector's edges sized for matching (see the note on detector edges sized for
matching), static_phase_error still read 15.9 ps at slow (sample 3), and the spread of every
corner was widest at 0.3 V: at slow the ten samples spread with a sigma of 9.3 ps at code 0 and
0.3 V against 3.7 ps at code 6 and 0.6 V (pfdcp, ten samples a corner, schematic, run outside
CI).

## Cause

Point decks of that run at slow, code 0 and 0.3 V, read the idle node against vctrl with the
pump held in reset, and the net charge a cycle at zero skew (schematic).

| Sample | idle less vctrl, pump in reset (mV) | Net charge (fC) | Net charge, idle an ideal copy of vctrl (fC) |
|---|---|---|---|
| nominal | +0.9 | -0.09 | not run |
| 3 | -6.8 | -1.48 | -0.24 |
| 7 | +9.3 | +1.10 | -0.40 |

With the buffer replaced by an ideal copy of vctrl, most of the charge of both samples goes,
so the buffer's offset carries it. Each swap of a switch pair moves the sink's node sn between
idle and vctrl. At 0.3 V the sink mirror's drain sits near 0.25 V at slow, at the edge of its
saturation, so sn carries a large part of the mirror's gate capacitance, and the charge per
millivolt of offset rises from 0.057 fC at 0.45 V to 0.14 fC at 0.3 V (samples 3 and 7, slow).
Offsets of 2 uA forced into idle moved it by 0.06 mV, and the mismatch of the output stage's
source (XB2P) moved nothing, so the offset is the first stage's.

The pfddevices bench, set to code 0 and 0.3 V and run at slow on the pump's 28 devices whose
names begin with XB, XM or XA (the run that the pfddeviceslow bench and make pfd-devices-low now
repeat, there on every pump device), gave the first stage's four devices as the largest by far
(schematic, before the change below):

| Device | delvto (ps) | factuo (ps) | l (ps) | w (ps) | 1 sigma (ps) |
|---|---|---|---|---|---|
| XB1N, input at vctrl, 40 um / 0.5 um hv | -2.23 | 0.22 | -3.30 | 0.02 | 3.99 |
| XB1P, input at idle | 1.98 | -0.22 | 2.95 | -0.02 | 3.57 |
| XB1L, first-stage diode load, 8 um / 1 um | -2.81 | 0.33 | -0.50 | 0.14 | 2.88 |
| XB1M, first-stage mirror load | 2.71 | -0.55 | 0.24 | -0.15 | 2.77 |

The 28 devices of the run summed to 6.83 ps at 1 sigma. The input pair at 0.5 um is
near the hv device's shortest length, where its 3 nm of length spread moves the threshold most.

## Fix

Each variant below was run on the pfdcp bench, nominal at three corners and, where the nominal
met its rows, ten samples a corner (schematic, runs outside CI).

| Input pair | Loads | Other | Result |
|---|---|---|---|
| 80 um / 1 um | 16 um / 2 um | XB2N 80 um / 2 um | charge falls with skew at typ: the buffer rings |
| 160 um / 1 um | 16 um / 2 um | XB2N 80 um / 2 um | the buffer oscillates |
| 80 um / 1 um | 16 um / 2 um | | pump_slew_charge 2.33 fC at slow |
| 80 um / 1 um | as before | | pump_slew_charge 2.28 fC at slow, charge step -0.55 fC at fast |
| 80 um / 1 um, 200 uA tail | 16 um / 1 um | | charge falls with skew at fast |
| 40 um / 1 um | as before | | static error 12.3 / 11.4 / 10.2 ps, slew 1.396 fC at slow |
| 40 um / 1 um | as before | Miller capacitor 47 fF | slew 1.41 fC at slow |
| 40 um / 0.75 um | as before | | static error 12.3 / 12.7 / 9.1 ps, slew 1.21 fC at slow |

The static error figures are the worst of ten samples at typ, slow and fast. Every larger pair
or load slowed the buffer, so that idle lags vctrl while it slews and the slew row moved towards
its limit or the buffer rang; the pump's own capacitance on vctrl also rose, from 79 fF to 107 fF
with the pair at 1 um. The pair at 40 um by 0.75 um was kept: it meets the static error at every
corner and keeps 14% of margin on pump_slew_charge. The loads stay at 8 um by 1 um.

The pfddeviceslow bench on the kept design (make pfd-devices-low: code 0, 0.3 V, slow, all 51
pump devices, schematic, 1059 s of CPU, run outside CI) gives 6.47 ps summed in power, against
6.83 ps for the 28 devices of the run before. The loads now come first and the pair second:

| Device | delvto (ps) | factuo (ps) | l (ps) | w (ps) | 1 sigma (ps) |
|---|---|---|---|---|---|
| XB1L | -3.321 | 0.398 | -0.444 | 0.055 | 3.374 |
| XB1M | 3.236 | -0.773 | 0.289 | -0.321 | 3.354 |
| XB1N | -1.953 | 0.100 | -2.010 | 0.047 | 2.805 |
| XB1P | 1.500 | -0.366 | 1.690 | -0.105 | 2.291 |
| XSD1 | -0.834 | 0.172 | -0.798 | -0.246 | 1.193 |

The longer pair lowers its own transconductance, so the loads' offset, referred to the input,
grew. A first stage whose loads carry less transconductance (longer, or degenerated) without
slowing the buffer is the next step at this point of the window.
