* ----------------------------------------------------------------------------
* vtune.spice  behavioural control-voltage preset and window flags
* ----------------------------------------------------------------------------
.subckt vtune vctrl force sel0 sel1 sel2 high low iref vdd vss
.param width=0.05

* forced level
Blevel  level vss V = 0.3 + 0.15*(0.5*(1 + tanh((v(sel0,vss) - 0.5*v(vdd,vss))/width))
+                     + 1.0*(1 + tanh((v(sel1,vss) - 0.5*v(vdd,vss))/width))
+                     + 2.0*(1 + tanh((v(sel2,vss) - 0.5*v(vdd,vss))/width)))
Rlevel  level vss 1e6
Bforce  vss vctrl I = 0.5*(1 + tanh((v(force,vss) - 0.5*v(vdd,vss))/width))
+                     * (v(level,vss) - v(vctrl,vss))/2k

* window flags
Bhigh   highd vss V = v(vdd,vss)*0.5*(1 + tanh((v(vctrl,vss) - 0.9)/0.01))
Blow    lowd  vss V = v(vdd,vss)*0.5*(1 + tanh((0.3 - v(vctrl,vss))/0.01))
Rhigh   highd high 1k
Rlow    lowd  low  1k

* ladder current
Riref   iref  vss  36k
.ends vtune
