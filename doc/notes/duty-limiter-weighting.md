# duty_det: input pair read balance away from 50%

The first detector put an npn pair with a resistor tail between the chopper
and the averager. Behind the two-stage buffer, the trim search stopped where
the output crossed at 49.55% to 49.65%, though the same detector read 50.02%
on symmetric pulses (buffer and dutydet benches, schematic, typical corner).

The pair's emitter node could not follow the 6.4 GHz common-mode dips at the
crossings, so its output weighed the peaks of its input rather than its sign
or its mean. The buffer's rising and falling edges differ a little, and the
peak weighting turned that into 0.35% of duty.

The pair is gone. The chopper now feeds the RC averager directly, which reads
the linear mean of the output. That halved the detector's power to 0.30 mW.
