# model: control levels stepped inside one tank run

## Failure

Each band's tank deck stepped vctrl through 0.3, 0.45, 0.6, 0.75 and 0.9 V in one transient,
with 0.3 ns of settling after each 20 ps step. With the range bench's loads, band 18 read
12.6849, 12.7368, 12.7866, 12.8382 and 12.8964 GHz. Runs held at 0.6 V and 0.9 V read
12.8019 and 12.9272 GHz, and the committed table gives 12.8032 and 12.9285 GHz (model bench
tank deck, typ, schematic, runs in build/model/exp). The stepped run was 35 MHz high at 0.6 V
and 31 MHz low at 0.9 V, so its gain read 352 MHz/V against 404 MHz/V.

## Fix

Every level gets a transient of its own from its own operating point, 1.4 ns of start-up and
a 0.5 ns count. A band costs about 18 s of CPU at typ, and the 15 bands of the walk 273 s.
