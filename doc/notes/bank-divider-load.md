# bank: range moved down with the real I/Q divider load

The bank was first sized against an estimated 30 fF a side for the div2_iq
input. With the real div2_iq on the tank, the range fell from 11.51 to
14.11 GHz to 11.36 to 13.86 GHz (band 0 at 0.3 V, band 31 at 0.9 V, typical
corner), about 23 fF a side more than the estimate.

The fixed differential capacitor of the bank went from 207 fF to 195 fF, which
restored the top of the range to 14.06 GHz.
