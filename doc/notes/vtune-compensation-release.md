# vtune compensation on vctrl when released

## Failure

The 0.22 pF Miller capacitor of the force buffer, with its 2 kOhm zero, stayed on vctrl while
vtune was released. The released cell put 0.37 pF on vctrl at 10 MHz (AC run of the cell at
0.6 V, schematic, typ), most of the 0.8 pF that the loop design allows for C2 in all.

## Cause

The capacitor runs from the first-stage output, grounded when released, to vctrl, so it was an
ordinary capacitor on the loop filter node.

## Fix

A transmission gate driven by force joins the zero resistor to vctrl, and the capacitor floats
when vtune is released. The released cell now shows 0.22 to 0.26 pF over 0.3 V to 0.9 V at
10 MHz (typ, 0.22 to 0.26 pF at slow and fast), most of it the drains of the larger output
stage (see vtune-ladder-current). lpf's C2 went from 0.15 pF to 0.31 pF, so that vctrl carries
0.90, 0.81 and 0.77 pF at 0.3, 0.6 and 0.9 V with the pump (76 fF) and the oscillator held off
(0.26 to 0.14 pF), all from AC runs of each block at typ on the schematic.
