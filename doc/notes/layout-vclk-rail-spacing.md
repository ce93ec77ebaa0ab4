# layout: vclk line too close to the vcc rail

After the latches were rebuilt in rows of eight, Magic's DRC and the kit's deck reported M3.b
errors (Metal3 space 0.21 um) along y = -43.8 um, 24 in Magic and 5 in the deck (`make layout`,
then `signoff run signoff/div2_iq.toml --only drc,lvs,pex`).

The taller latches moved the lower vcc rail to y = -43.5 um, 0.2 um from the vclk line that runs
under the bias parts at y = -44.0 um. The vclk line and its three via stacks now sit at
y = -45.0 um, and both checks find no violation.
