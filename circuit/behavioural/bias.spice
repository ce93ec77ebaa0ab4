* ----------------------------------------------------------------------------
* bias.spice  behavioural bias currents from vcc
* ----------------------------------------------------------------------------
.subckt bias en iptat1 iptat2 iptat3 iptat4 iptat5 iptat6 iptat7 iptat8 iconst vcc vdd vss
.param current=100u

Benable on vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))
Ron     on vss 1e6
B1      vcc iptat1 I = current*v(on,vss)*tanh(max(v(vcc,iptat1), 0)/0.1)
B2      vcc iptat2 I = current*v(on,vss)*tanh(max(v(vcc,iptat2), 0)/0.1)
B3      vcc iptat3 I = current*v(on,vss)*tanh(max(v(vcc,iptat3), 0)/0.1)
B4      vcc iptat4 I = current*v(on,vss)*tanh(max(v(vcc,iptat4), 0)/0.1)
B5      vcc iptat5 I = current*v(on,vss)*tanh(max(v(vcc,iptat5), 0)/0.1)
B6      vcc iptat6 I = current*v(on,vss)*tanh(max(v(vcc,iptat6), 0)/0.1)
B7      vcc iptat7 I = current*v(on,vss)*tanh(max(v(vcc,iptat7), 0)/0.1)
B8      vcc iptat8 I = current*v(on,vss)*tanh(max(v(vcc,iptat8), 0)/0.1)
Bconst  vcc iconst I = current*v(on,vss)*tanh(max(v(vcc,iconst), 0)/0.1)
.ends bias
