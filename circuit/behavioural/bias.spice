* ----------------------------------------------------------------------------
* bias.spice  behavioural bias currents from vcc
* ----------------------------------------------------------------------------
.subckt bias en ivco iiq idiv4 idiv8 idummy icmos ibufi ibufq icp ivtune vcc vdd vss
.param current=100u

Benable on vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))
Ron     on vss 1e6
B1      vcc ivco I = current*v(on,vss)*tanh(max(v(vcc,ivco), 0)/0.1)
B2      vcc iiq I = current*v(on,vss)*tanh(max(v(vcc,iiq), 0)/0.1)
B3      vcc idiv4 I = current*v(on,vss)*tanh(max(v(vcc,idiv4), 0)/0.1)
B4      vcc idiv8 I = current*v(on,vss)*tanh(max(v(vcc,idiv8), 0)/0.1)
B5      vcc idummy I = current*v(on,vss)*tanh(max(v(vcc,idummy), 0)/0.1)
B6      vcc icmos I = current*v(on,vss)*tanh(max(v(vcc,icmos), 0)/0.1)
B7      vcc ibufi I = current*v(on,vss)*tanh(max(v(vcc,ibufi), 0)/0.1)
B8      vcc ibufq I = current*v(on,vss)*tanh(max(v(vcc,ibufq), 0)/0.1)
Bcp     vcc icp I = current*v(on,vss)*tanh(max(v(vcc,icp), 0)/0.1)
Bvtune  vcc ivtune I = 0.25*current*v(on,vss)*tanh(max(v(vcc,ivtune), 0)/0.1)
.ends bias
