# layout: estimated wire loads refused by LVS

LVS against circuit/div2_iq.spice failed with "the schematic holds ideal elements, which can't be
drawn" on the 17 cparasitic instances (XMASTER/XWQP and 16 more), in `signoff run
signoff/div2_iq.toml --only drc,lvs`.

The cparasitic loads are the schematic's estimates of wiring that the layout now draws, so no
layout can contain them. `make layout` writes build/layout/div2_iq.spice, the schematic with every
cparasitic line removed, and signoff/div2_iq.toml names it as the schematic. LVS then matched 116
devices and 9 ports. circuit/div2_iq.spice itself still holds the loads for the schematic benches.
Once the divider's bench runs on the extracted netlist, the loads can be removed there and the
configuration can point at circuit/div2_iq.spice again.
