* ----------------------------------------------------------------------------
* cml2cmos.spice  behavioural CML to CMOS converter
* ----------------------------------------------------------------------------
.subckt cml2cmos inp inn out ibias vcc vdd vss
Bout    outd vss V = v(vdd,vss)*0.5*(1 + tanh(v(inp,inn)/0.03))
Rout    outd out 200
Rbias   ibias vss 7k
.ends cml2cmos
