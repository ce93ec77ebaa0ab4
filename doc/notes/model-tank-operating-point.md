# model: tank decks without an operating point

## Failure

Every tank deck of the model bench stopped before its transient, for example tank_18 at the
typical corner: "Transient op failed, timestep too small ... trouble with xbias.xq1a"
(model bench, typ, schematic, run build/model/base_typ). The bias block's unused outputs were
tied to vdd, while the range bench ties them to 0 V and its tank runs converge at every corner.

## Cause

The tie was not the cause. Operating points of the band 18 tank deck were run with each tie,
with and without the deck's `.option gminsteps=30`, at typ, slow and fast (12 runs, schematic).
All six runs with the option failed and all six without it converged, and xbias.pgate came out
the same to ten digits with either tie (1.4321 V at typ). Any gminsteps count makes ngspice use
spice3 gmin stepping instead of its dynamic stepping, and the first spice3 step puts a NaN into
the self-heating node of xq1a ("The temperature limiting function received NaN"). Source
stepping and the transient operating point then fail from that state.

## Fix

The option was removed from every deck of the model bench. Without it the vctrl node, tank
noise and vctrl noise decks also converge at all three corners. The unused outputs are now
tied to 0 V as in the range bench, so that both benches place the same bias block. The pump
and detector decks still find no operating point at slow with either setting, which is the
failure that the start from rest handles (see the note on the bias block's operating point).
