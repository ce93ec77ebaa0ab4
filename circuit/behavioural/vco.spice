* ----------------------------------------------------------------------------
* vco.spice  behavioural oscillator, phase integrator on a fitted f(vctrl)
* ----------------------------------------------------------------------------
* The phase node counts cycles. Its source is held at zero during the operating
* point so that the integrator starts from zero phase at t = 0. The lock bench
* rewrites f0, kvco, curve, v0 and amplitude from the transistor oscillator's
* own runs at the corner, so the defaults here are only typical.
.subckt vco tankp tankn vctrl en ibias vcc vdd vss
.param f0=12.8e9 kvco=340e6 curve=0 v0=0.6 amplitude=0.25 cvar=0.19p

* phase integrator
Cphase  phase vss 1e-12
Rphase  phase vss 1e15
Bphase  vss phase I = (time > 0 ? 1e-12 : 0) * 0.5*(1 + tanh((v(en,vss) - 0.6)/0.05))
+                     * (f0 + kvco*(v(vclip,vss) - v0) + curve*(v(vclip,vss) - v0)^2)
Bclip   vclip vss V = min(max(v(vctrl,vss), 0), 1.2)

* varactor load
* The transistor varactors put about 0.19 pF on vctrl near the loop bandwidth
* (typical corner), so the loop filter's ripple pole sees the same node.
Cvar    vctrl vss {cvar}

* tank drive
* The sources drive the tank through 5 ohm. Driven directly, they stopped a run
* on a step too small once the coil alone loaded the tank.
Bplus   drivep vss V = v(vcc,vss) + amplitude*sin(2*pi*v(phase,vss))
Bminus  driven vss V = v(vcc,vss) - amplitude*sin(2*pi*v(phase,vss))
Rplus   drivep tankp 5
Rminus  driven tankn 5

* bias sink
Rbias   ibias vss 7k
.ends vco
