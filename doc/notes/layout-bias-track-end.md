# layout: follower sink drain left open

After the first fixes, LVS reported 6 sg13_hv_nmos groups in the layout against 5 in the schematic,
with one unmatched net of a single source/drain at (186.69, -8.905) (`signoff run
signoff/div2_iq.toml --only drc,lvs`).

The bias row's Metal3 tracks (ibias, vrep, vclk) ended at x = 186.15 um, but the right drain strip
of the last follower sink (XMF4) is at x = 186.88 um, so its via stack landed beside the vclk
track. The three tracks now run to x = 187.5 um, and LVS matches every device.
