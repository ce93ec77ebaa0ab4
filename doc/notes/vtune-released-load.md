# Released vtune loading vctrl

## Failure

With force low, vtune put 1.4 pF on vctrl at 1 MHz and 1.2 pF at 10 MHz (AC analysis of the
released cell at 0.6 V, schematic, typ), more than the whole 0.8 pF that C2 of the loop design
allows.

## Cause

The 1 pF Miller capacitor ran from vctrl to the first-stage output, which is grounded when the
buffer is off, and the 1 pF gate of the large input pair hung on the divider behind 60 kOhm.

## Fix

The Miller capacitor is 0.22 pF, the input pair is 8 um by 1 um, and the divider units are
40 kOhm. The released cell now shows 0.37 pF at 10 MHz. The drawn C2 of the filter was reduced
to 0.15 pF so that vctrl carries 0.82 pF in all at 10 MHz with the oscillator and pump.
