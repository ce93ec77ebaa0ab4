# layout: generator scratch instance left in the layout

The first GDS had an area of 110,160 um2, and the kit's DRC deck reported an LU.b error (N+Activ
more than 20 um from a pSD-PWell tie) at (0.84, -398.63) (`signoff run signoff/div2_iq.toml
--only drc,lvs`).

The script creates each sg13_hv_nmos layout with Magic's generator at y = -400 um and deletes the
instance afterwards. The deletion selected by area with a zero-size box, which selected nothing,
so three unused transistors stayed in the top cell. The script now deletes the instance by its
name, and the area fell to 21,532 um2 at that stage.
