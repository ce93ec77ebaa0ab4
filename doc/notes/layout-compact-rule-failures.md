# layout: rule failures while compacting the divider

Six failures came up while the divider's wiring was shortened, each found by `signoff run` with
`--only drc,lvs,pex` on the GDS of that attempt.

The first spines over the array gave 2 M3.b errors at (-4.7, -25.675) and (-4.7, -25.325). The
qp spine's via pad at x = -5.0 um stood 0.2 um from the pad of a hold base stub of the same net,
which left a notch. Every spine now stands at least 0.61 um from the stub pads on its tracks.

Packing the rows towards the axis gave 16 M1.b errors along y = 13.17 um. The via pad of each dn
stub at y = 12.9 um ended 0.14 um below the base strip of its own transistor. The dn track moved
to y = 12.7 um, and after the later moves each dn pad keeps 0.34 um from its strip.

Joining the top plates of the coupling capacitors by straps gave 8 TM1.b errors (TopMetal1 notch
1.64 um) and 8 MIM.e errors (TopMetal1 space to MIM 0.6 um). The strap that joined the two rows
ran in the 2.7 um gap between capacitors, parallel to their MIM edges and 0.45 um from them. The
strap now crosses the gap between the rows over the middle of the left capacitors, with its edges
at right angles to the MIM edges, and the deck finds no violation.

Moving the ibias Metal4 line from x = 22.5 um to x = 30.5 um left the ibias label at x = 30 um,
off the start of its Metal3 rail. LVS then found a separate net of 5 MOS gates, one MOS drain and
one MIM top plate that belong to ibias, and the deck reported Pin.f_M3. A first try at moving the
side parts 3 um nearer the latches did the same to the vcc label at x = 27 um, and LVS found the
lower vcc net apart from the port. Both labels are now placed 1 um inside the start of their rail,
and LVS matches every device.

Clock tracks 4.0 um apart gave 24 M1.b errors along y = 2.22 um. The via pad of each A stub at
y = 2.0 um ended 0.04 um below the base strip of its transistor. The tracks stand 2.8 um apart,
which leaves 0.64 um.
