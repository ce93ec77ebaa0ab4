* ----------------------------------------------------------------------------
* cp.spice  behavioural charge pump, 4-bit current code
* ----------------------------------------------------------------------------
* The current follows Icp = 6.25 uA x (16 + code) and does not depend on the
* bias current. Compliance is modelled as a soft roll-off below 0.1 V and
* above vdd - 0.1 V. As in the transistor pump, upb (low) switches the up
* current and dn (high) the down current, because the detector shapes up and
* dnb as the earlier and later idle-switch drives.
.subckt cp up upb dn dnb vctrl icp0 icp1 icp2 icp3 ibias vcc vdd vss
.param unit=6.25u width=0.05

* pump current
Bcode   code vss V = 0.5*(1 + tanh((v(icp0,vss) - 0.5*v(vdd,vss))/width))
+                  + 1.0*(1 + tanh((v(icp1,vss) - 0.5*v(vdd,vss))/width))
+                  + 2.0*(1 + tanh((v(icp2,vss) - 0.5*v(vdd,vss))/width))
+                  + 4.0*(1 + tanh((v(icp3,vss) - 0.5*v(vdd,vss))/width))
Rcode   code vss 1e6
Bpump   vss vctrl I = unit*(16 + v(code,vss))
+                     * (0.5*(1 + tanh((0.5*v(vdd,vss) - v(upb,vss))/width))
+                        * 0.5*(1 + tanh((v(vdd,vss) - 0.1 - v(vctrl,vss))/0.03))
+                      - 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/width))
+                        * 0.5*(1 + tanh((v(vctrl,vss) - 0.1)/0.03)))

* bias sink
Rbias   ibias vss 7k
.ends cp
