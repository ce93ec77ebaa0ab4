# div2_iq: I and Q swing short at 6.4 GHz

The first cut ran each latch at 1 mA into 550 ohm loads and gave 0.32 V
peak-to-peak single-ended at ip (0.16 V peak against the 0.25 V of the
interface), schematic, typical corner, 12.8 GHz input, 30 fF on each output.

Splitting every device into four Nx=1 instances puts about 100 fF of junction
and diffusion capacitance on each latch output (eight collectors, four hold
bases and four data bases of the other latch). At 6.4 GHz the outputs never
settle, so the swing is set by the tail current over that capacitance and a
larger load resistor gains little: 1.5 mA gave 0.40 V peak-to-peak at 367 ohm
and 0.41 V at 650 ohm. The real cml_buf input, which replaced a 20 fF
estimate, took a further 0.02 V of peak swing.

The tails now carry 2 mA (20 times the reference) into 425 ohm loads, and the
in-cell wire estimates on the latch outputs went from 8 fF to 5 fF. Larger
loads were tried and dropped because the divider stopped dividing at the slow
corner with 475 ohm, where the PTAT tail current and the resistor corner push
the swing into saturation. The divchain bench reads 0.254 V peak at ip at the
typical corner. The price is 9.9 mW from vcc, above the 8 mW budget.
