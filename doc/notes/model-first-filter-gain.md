# model: first filter figures belong to another loop gain

## Finding

The first filter (R1 15 kOhm, C1 10 pF, C2 0.4 pF) was recorded at 8.2 MHz and 1.15 dB. The
phase-domain model gives 8.24 MHz and 1.15 dB only at Icp x Kvco = 200 uA x 400 MHz/V. At the
loop's target of 150 uA x 310 MHz/V the same filter gives 4.87 MHz and 1.68 dB, so its peaking
exceeds the specification's 1.5 dB.

## Check

The type-2 shortcut that leaves out C2 gives 7.0 MHz at 200 uA x 400 MHz/V, and the model
matches the closed-form bandwidth and peaking of that shortcut to 0.1% at three loop gains.

## Result

The present filter (22 kOhm, 24 pF, 0.8 pF) gives 7.15 MHz and 0.56 dB on target, as the plan
states. tests/test_model.py holds all of these values (model only, no simulation).
