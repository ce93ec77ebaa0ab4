# div2_iq: divider benches driven by ideal sources

The iqdiv and divchain benches biased every divider and buffer from ideal
PTAT sources (132.7 uA at 125 C against the bias block's 119.8 uA) and drove
the divider with a fixed 0.9 Vpp sine through 25 ohm a side. The oscillator
gives another swing, and no row judged the base-collector and
collector-emitter voltages that the divchain bench printed.

Both benches now take every current from the bias block. The oscillator is
replaced by its own tank, the coil model with 955 fF a side for the bank,
varactors and pair, driven by a 12.8 GHz sine current as a current-limited
pair drives it. The divider then sees the coil's loss at the fundamental and
the tank capacitance at the harmonics. Each bench runs at the smallest and
the largest swing that the vco bench reads over the three corners, 0.869 Vpp
at fast and 0.929 Vpp at typ (vco bench, schematic, band 18 at 0.6 V). The drive is set at the
typical corner, and the tank reads up to 2% less at the other two because
the divider's own loss moves with the corner.

The iqdiv bench keeps the worse quadrature of the two swings, and both
benches print the largest forward base-collector voltage and the smallest
and largest collector-emitter voltage of every CML block that they hold. The
divchain figures for div2_iq and div2 are rows of the project's own at every
corner.

The iqdiv bench no longer runs the divider at 11.5 and 14.1 GHz. The range
bench divides the real oscillator at both ends of the range, and the two
runs would have taken the bench past its CPU budget.
