* ----------------------------------------------------------------------------
* coil.spice  centre-tapped tank coil, pi model
* ----------------------------------------------------------------------------
* The kit has no inductor model, so the coil is ideal elements outside every
* drawn block. Q = 10 at 12.8 GHz for the differential 300 pH, with the loss
* split evenly between the winding (series) and the substrate (shunt to the
* centre tap). Q then peaks near 12.8 GHz and stays within 2% of 10 from 11 to
* 14 GHz, where a series-only model would run from 8.6 to 11. The shunt
* resistors return to the centre tap so that they carry no dc current.
.subckt coil tankp tankn ct
L1     tankp  n1     150p
R1     n1     ct     0.596
L2     ct     n2     150p
R2     n2     tankn  0.596
RSP    tankp  ct     244
RSN    tankn  ct     244
CP     tankp  0      10f
CN     tankn  0      10f
.ends coil
