# model: band switched inside one tank run

## Failure

To save runs, the first tank deck of the model bench switched band[4:0] every 0.8 ns in one
transient at 0.6 V. Band 18 then read 12.84 GHz for the 0.8 ns after a switch from band 17,
against 12.771 GHz from a run of its own (tank deck of the model bench, typ, schematic).

## Cause

A bank bit that turns off has its plates re-biased through about 20 kOhm, and the largest bit
carries about 340 fF, so the plate voltage and the switch junction capacitance settle over
several nanoseconds.

## Fix

Each band gets one run from its own operating point. vctrl is stepped through 0.3, 0.45, 0.6,
0.75 and 0.9 V inside that run, since the varactor settles to within 2 MHz 0.3 ns after a
0.3 V step. A band costs about 9.5 s of CPU at typ.

The vctrl steps inside a band's run were later replaced by one run a level, because they
read up to 35 MHz off (note on control levels stepped inside one tank run).
