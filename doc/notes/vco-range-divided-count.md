# vco: divided count off by 0.7% at the slow corner

Counted over one fb period from its first rising edge, the divided output read
11.0745 GHz against 10.9961 GHz at the tank for band 0 at 0.3 V, and at band 31
the second fb edge came after the end of the run (range bench, slow corner,
schematic).

The CML chain divides correctly from 0.8 ns on: the third divider output
crosses every 590.3 ps, which is 8 tank periods at 13.55 GHz. cml2cmos misses
its second edge and its delay then drifts for about 8 ns, so its periods grow
from 578 ps to 590 ps. fb inherits that drift, and its first rising edge comes
only at 5.5 ns.

The bench now counts the third divider output (d8p against d8n) over two
periods starting after 1.5 ns, and holds it against the tank over the same 16
cycles of the same run. cml2cmos and tspc_div4 remain on it as its load. The
two counts agree within 0.04% at all three corners.
