# cml2cmos: missed edges at the slow corner

The first converter had a weak cross-coupled inverter pair between its two
self-biased first stages to keep them complementary. At the slow corner
(ss, 1.14 V, 125 C) it gave 5 output edges for 13 input cycles at 1.64 GHz,
with 0.2 V peak single-ended on each input (scratch bench of cml2cmos and
tspc_div4, schematic).

When hot and slow, the first stages no longer overpower the pair, which then
holds its state over whole input cycles.

The pair is removed. Each first stage is now a plain self-biased inverter, and
the converter gives every edge at the slow, typical and fast corners down to
0.08 V peak single-ended at the input.
