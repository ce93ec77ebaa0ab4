# layout: extracted divider, slow to simulate and held to drawn loads

## Failure

The first iqdiv runs on the extracted divider took 63 s of CPU a sample against
29 s for the schematic (typical corner, 2 samples, run build/lead/iqx_typ,
extracted layout). Magic extracts every 2 um finger of the tails and the bias
mirrors as a device of its own, 244 MOS in place of the schematic's 20
multi-finger instances, so a CI run would have passed the 1.5 minutes a sample.

The whole signoff/div2_iq.toml run then failed its quadrature row with "bias,
cml_buf, div2 has no layout yet; met on the schematic" (run
build/lead/div2_iq_run, first attempt). The bench listed the bias block, the
next divider and the buffers as cells of the configuration, and signoff holds a
row of a drawn block only on benches whose every cell is drawn.

## Fix

`make build` has signoff extract the GDS and merges parallel fingers with the
same gate, bulk, size and pair of nets into one instance with ng fingers and
the summed junction areas (layout/merge_fingers.py). signoff/div2_iq.toml names
that netlist as the divider's extraction. A sample then took 25 s (run
build/lead/iqm_typ).

The bias block, the next divider and the buffers are schematics of the loop,
judged in signoff/azote.toml. In signoff/div2_iq.toml they are given as SPICE
includes, as the coil is, and the bench lists only div2_iq. The row was then
met at every corner, 1.75 deg worst at slow (run build/lead/div2_iq_run,
extracted layout).
