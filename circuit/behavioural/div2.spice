* ----------------------------------------------------------------------------
* div2.spice  behavioural master-slave divide-by-two
* ----------------------------------------------------------------------------
* The clock phases leave a gap around zero differential input, because an
* overlap would close the two latches into a stable loop that stops the
* divider. A decaying offset after t = 0 starts it from the operating point.
.subckt div2 clkp clkn outp outn ibias vcc vss
.param tau=4p width=0.05 gap=0.1 edge=0.02 swing=0.25 drop=0.3 rout=100

* latches
Bkick   kick vss V = (time > 0 ? 0.5*exp(-time/2n) : 0)
Rkick   kick vss 1e6
Cmaster master vss 1p
Cslave  slave  vss 1p
Rmaster master vss 1e9
Rslave  slave  vss 1e9
Bmaster vss master I = 1p/tau * 0.5*(1 + tanh((v(clkp,clkn) - gap)/edge))
+                      * (v(kick,vss) - tanh(v(slave,vss)/width) - v(master,vss))
Bslave  vss slave  I = 1p/tau * 0.5*(1 + tanh((v(clkn,clkp) - gap)/edge))
+                      * (tanh(v(master,vss)/width) - v(slave,vss))

* outputs
Bp      pd vss V = v(vcc,vss) - drop + swing*v(slave,vss)
Bn      nd vss V = v(vcc,vss) - drop - swing*v(slave,vss)
Rp      pd outp {rout}
Rn      nd outn {rout}

* bias sink
Rbias   ibias vss 7k
.ends div2
