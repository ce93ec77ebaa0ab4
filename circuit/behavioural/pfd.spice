* ----------------------------------------------------------------------------
* pfd.spice  behavioural PFD, two reset flops with delayed reset
* ----------------------------------------------------------------------------
* Each flop has its data tied high and is built as a master-slave pair of
* state nodes. The reset node lags the AND of up and dn by about 70 ps, which
* with the flop reset gives a reset pulse of about 100 ps.
.subckt pfd ref fb rst up upb dn dnb vdd vss
.param tau=4p reset_tau=100p width=0.05 rout=200

* reset
Creset  reset vss 1p
Rreset  reset vss 1e9
Breset  vss reset I = 1p/reset_tau * (0.25*(1 + tanh((v(upstate,vss) - 0.5)/0.1))
+                     * (1 + tanh((v(dnstate,vss) - 0.5)/0.1)) - v(reset,vss))
Bclear  clear vss V = 0.5*(1 + tanh((v(reset,vss) - 0.5)/0.05))
+                     + 0.5*(1 + tanh((v(rst,vss) - 0.5*v(vdd,vss))/width))
Rclear  clear vss 1e6

* up flop, clocked by ref
Cupm    upmaster vss 1p
Cups    upstate  vss 1p
Rupm    upmaster vss 1e9
Rups    upstate  vss 1e9
Bupm    vss upmaster I = 1p/tau * (0.5*(1 - tanh((v(ref,vss) - 0.5*v(vdd,vss))/width))
+                        * (1 - v(upmaster,vss)) - 10*v(clear,vss)*v(upmaster,vss))
Bups    vss upstate  I = 1p/tau * (0.5*(1 + tanh((v(ref,vss) - 0.5*v(vdd,vss))/width))
+                        * (v(upmaster,vss) - v(upstate,vss)) - 10*v(clear,vss)*v(upstate,vss))

* dn flop, clocked by fb
Cdnm    dnmaster vss 1p
Cdns    dnstate  vss 1p
Rdnm    dnmaster vss 1e9
Rdns    dnstate  vss 1e9
Bdnm    vss dnmaster I = 1p/tau * (0.5*(1 - tanh((v(fb,vss) - 0.5*v(vdd,vss))/width))
+                        * (1 - v(dnmaster,vss)) - 10*v(clear,vss)*v(dnmaster,vss))
Bdns    vss dnstate  I = 1p/tau * (0.5*(1 + tanh((v(fb,vss) - 0.5*v(vdd,vss))/width))
+                        * (v(dnmaster,vss) - v(dnstate,vss)) - 10*v(clear,vss)*v(dnstate,vss))

* outputs
Bup     upd  vss V = v(vdd,vss)*0.5*(1 + tanh((v(upstate,vss) - 0.5)/0.1))
Bupb    upbd vss V = v(vdd,vss)*0.5*(1 - tanh((v(upstate,vss) - 0.5)/0.1))
Bdn     dnd  vss V = v(vdd,vss)*0.5*(1 + tanh((v(dnstate,vss) - 0.5)/0.1))
Bdnb    dnbd vss V = v(vdd,vss)*0.5*(1 - tanh((v(dnstate,vss) - 0.5)/0.1))
Rup     upd  up  {rout}
Rupb    upbd upb {rout}
Rdn     dnd  dn  {rout}
Rdnb    dnbd dnb {rout}
.ends pfd
