# bank: band steps not binary

With binary cap_cmim sizes (22.3 fF x 2^k a side) the capacitance removed by
each bit was 10.6, 23.6, 50.0, 103.1 and 209.2 fF, so the step at the band 15
to 16 transition was 127 MHz against 48 MHz between bands 0 and 1 (range bench,
typical corner).

Every bit carries plate parasitics that do not scale with its size: the two
rppd bias resistors and the switch periphery. They take about 2.6 fF off
every bit's step, which is a quarter of the least significant bit.

Bit k now has 21.5 fF x 2^k plus 4.4 fF a side, with the same total. The bits
remove 13.3, 26.1, 51.9, 103.5 and 206.5 fF, and the step rises smoothly from
61 MHz at band 0 to 106 MHz at band 30, with the cube of the frequency.
