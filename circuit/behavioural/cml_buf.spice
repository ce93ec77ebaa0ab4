* ----------------------------------------------------------------------------
* cml_buf.spice  behavioural CML output buffer, trim ignored
* ----------------------------------------------------------------------------
.subckt cml_buf inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim5 ibias vcc vdd vss
.param swing=0.12 drop=0.12 rout=120

Bp      pd vss V = v(vcc,vss) - drop + swing*tanh(v(inp,inn)/0.1)
Bn      nd vss V = v(vcc,vss) - drop - swing*tanh(v(inp,inn)/0.1)
Rp      pd outp {rout}
Rn      nd outn {rout}
Rbias   ibias vss 7k
.ends cml_buf
