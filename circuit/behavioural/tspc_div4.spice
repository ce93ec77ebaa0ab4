* ----------------------------------------------------------------------------
* tspc_div4.spice  behavioural rising-edge divide-by-four
* ----------------------------------------------------------------------------
* The clock phases leave a gap around zero differential input, because an
* overlap would close the two latches into a stable loop that stops the
* divider. A decaying offset after t = 0 starts it from the operating point.
.subckt tspc_div4 in out vdd vss
.param tau=5p width=0.05 gap=0.1 edge=0.02

* start-up offset
Bkick    kick vss V = (time > 0 ? 0.5*exp(-time/2n) : 0)
Rkick    kick vss 1e6

* first stage, clocked by in
Cmaster1 master1 vss 1p
Cslave1  slave1  vss 1p
Rmaster1 master1 vss 1e9
Rslave1  slave1  vss 1e9
Bmaster1 vss master1 I = 1p/tau * 0.5*(1 + tanh((0.5*v(vdd,vss) - v(in,vss) - gap)/edge))
+                        * (v(kick,vss) - tanh(v(slave1,vss)/width) - v(master1,vss))
Bslave1  vss slave1  I = 1p/tau * 0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss) - gap)/edge))
+                        * (tanh(v(master1,vss)/width) - v(slave1,vss))

* second stage, clocked by the first
Cmaster2 master2 vss 1p
Cslave2  slave2  vss 1p
Rmaster2 master2 vss 1e9
Rslave2  slave2  vss 1e9
Bmaster2 vss master2 I = 1p/tau * 0.5*(1 + tanh((-v(slave1,vss) - 2*gap)/edge))
+                        * (v(kick,vss) - tanh(v(slave2,vss)/width) - v(master2,vss))
Bslave2  vss slave2  I = 1p/tau * 0.5*(1 + tanh((v(slave1,vss) - 2*gap)/edge))
+                        * (tanh(v(master2,vss)/width) - v(slave2,vss))

* output
Bout     outd vss V = v(vdd,vss)*0.5*(1 + tanh(v(slave2,vss)/width))
Rout     outd out 200
.ends tspc_div4
