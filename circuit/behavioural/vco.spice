* ----------------------------------------------------------------------------
* vco.spice  behavioural oscillator, phase integrator with linear Kvco
* ----------------------------------------------------------------------------
* The phase node counts cycles. Its source is held at zero during the operating
* point so that the integrator starts from zero phase at t = 0. f0 is the
* transistor loop's band 18 at 0.6 V and kvco the oscillator bench's slope there.
.subckt vco tankp tankn vctrl en ibias vcc vdd vss
.param f0=12.859e9 kvco=342e6 v0=0.6 amplitude=0.25

* phase integrator
Cphase  phase vss 1e-12
Rphase  phase vss 1e15
Bphase  vss phase I = (time > 0 ? 1e-12 : 0) * 0.5*(1 + tanh((v(en,vss) - 0.6)/0.05))
+                     * (f0 + kvco*(min(max(v(vctrl,vss), 0), 1.2) - v0))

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
