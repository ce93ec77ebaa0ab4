* ----------------------------------------------------------------------------
* bias.spice  PTAT and constant current references with start-up
* ----------------------------------------------------------------------------
* The MOS subcircuits of the kit compute junction areas (as, ad, ps, pd) from
* w, l and ng when they are left at 0, so every device carries its own.
.subckt bias en ivco iiq idiv4 idiv8 idummy icmos ibufi ibufq icp ivtune
+ vcc vdd vss

* ============================================================================
* Enable level shifter
* ============================================================================
XMI1   enb   en    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  $ logic inverter
XMI2   enb   en    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XML1   offh  en    vss   vss   sg13_hv_nmos w=2u    l=0.45u ng=1 m=1  $ 1.2 V gate drive must beat XML3
XML2   onh   enb   vss   vss   sg13_hv_nmos w=2u    l=0.45u ng=1 m=1
XML3   offh  onh   vcc   vcc   sg13_hv_pmos w=0.5u  l=1u    ng=1 m=1  $ weak cross-coupled load
XML4   onh   offh  vcc   vcc   sg13_hv_pmos w=0.5u  l=1u    ng=1 m=1

* ============================================================================
* PTAT core
* ============================================================================
* Q2 is eight times Q1, so 25 uA a branch needs Vt ln 8 over RP.
XQ1A   base  base  vss   vss   npn13G2 Nx=1                         $ Q1 split in two for area spread
XQ1B   base  base  vss   vss   npn13G2 Nx=1
XQ2A   pgate base  emit  vss   npn13G2 Nx=1
XQ2B   pgate base  emit  vss   npn13G2 Nx=1
XQ2C   pgate base  emit  vss   npn13G2 Nx=1
XQ2D   pgate base  emit  vss   npn13G2 Nx=1
XQ2E   pgate base  emit  vss   npn13G2 Nx=1
XQ2F   pgate base  emit  vss   npn13G2 Nx=1
XQ2G   pgate base  emit  vss   npn13G2 Nx=1
XQ2H   pgate base  emit  vss   npn13G2 Nx=1
XQ2I   pgate base  emit  vss   npn13G2 Nx=1
XQ2J   pgate base  emit  vss   npn13G2 Nx=1
XQ2K   pgate base  emit  vss   npn13G2 Nx=1
XQ2L   pgate base  emit  vss   npn13G2 Nx=1
XQ2M   pgate base  emit  vss   npn13G2 Nx=1
XQ2N   pgate base  emit  vss   npn13G2 Nx=1
XQ2O   pgate base  emit  vss   npn13G2 Nx=1
XQ2P   pgate base  emit  vss   npn13G2 Nx=1
XRP    emit  vss   vss   rppd  w=1u  l=8.4u  b=0 m=1                   $ 2.2 kohm, sets the PTAT current
XMP1   base  pgate vcc   vcc   sg13_hv_pmos w=20u l=2u ng=2 m=1      $ 25 uA unit, long for output resistance
XMP2   pgate pgate vcc   vcc   sg13_hv_pmos w=20u l=2u ng=2 m=1
XCP    pgate vcc   cap_cmim w=20e-6 l=20e-6 m=1                       $ 0.6 pF holds the mirror gates quiet

* ============================================================================
* Start-up
* ============================================================================
* A running core pulls sense high, which holds kick low and the start device off.
XMS1   sense pgate vcc   vcc   sg13_hv_pmos w=5u  l=2u ng=1 m=1      $ about 6 uA copy
XMS2   sense onh   vss   vss   sg13_hv_nmos w=0.3u l=20u ng=1 m=1    $ weak pull-down, off when disabled
XMS3   kick  offh  vcc   vcc   sg13_hv_pmos w=0.3u l=20u ng=1 m=1    $ weak pull-up, off when disabled
XMS4   kick  sense vss   vss   sg13_hv_nmos w=2u  l=1u ng=1 m=1
XMS5   kick  offh  vss   vss   sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XMS6   pgate kick  base  vss   sg13_hv_nmos w=1u  l=1u ng=1 m=1      $ start device, off once base sits at Vbe

* ============================================================================
* Vbe over rppd
* ============================================================================
XMC1   fold  pgate vcc   vcc   sg13_hv_pmos w=5u  l=2u ng=1 m=1      $ about 6 uA into the Vbe transistor
XRF    fold  fold2 vss   rppd  w=0.5u l=190u b=0 m=1               $ drops 0.6 V so XQ5 stays under 1.6 V
XQ5    fold2 vbe   vss   vss   npn13G2 Nx=1
XMC2   cgate fold  vbe   vss   sg13_hv_nmos w=4u  l=1u ng=1 m=1      $ follower forces Vbe across RC
XRC    vbe   vss   vss   rppd  w=1u  l=85u  b=0 m=1                  $ 23 kohm, 32.5 uA at 27 C
XCC    fold  vss   cap_cmim w=10e-6 l=10e-6 m=1                       $ loop compensation
XMC3   cgate cgate vcc   vcc   sg13_hv_pmos w=20u l=2u ng=2 m=1
XCG    cgate vcc   cap_cmim w=20e-6 l=20e-6 m=1

* ============================================================================
* Disable
* ============================================================================
XMD1   pgate onh   vcc   vcc   sg13_hv_pmos w=2u  l=0.45u ng=1 m=1
XMD2   cgate onh   vcc   vcc   sg13_hv_pmos w=2u  l=0.45u ng=1 m=1
XMD3   base  offh  vss   vss   sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XMD4   fold  offh  vss   vss   sg13_hv_nmos w=1u  l=0.45u ng=1 m=1

* ============================================================================
* Outputs
* ============================================================================
* ivco stays PTAT, four 25 uA units in one eight-finger device, because the
* oscillator's swing follows its tail. Every other output adds PTAT to Vbe over
* rppd, so it scales as 1/rppd and an rppd load turns it into a voltage that
* holds over the resistor corner. icp cancels the current's own temperature
* slope. The CML outputs use a little less PTAT, so that their product with an
* rppd load is the flat quantity.
XO1    ivco   pgate vcc vcc sg13_hv_pmos w=80u l=2u ng=8 m=1

* CML tails, 32.5 uA PTAT and 66.5 uA Vbe over rppd
XO2P   iiq    pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO2V   iiq    cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1
XO3P   idiv4  pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO3V   idiv4  cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1
XO4P   idiv8  pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO4V   idiv8  cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1
XO5P   idummy pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO5V   idummy cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1
XO6P   icmos  pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO6V   icmos  cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1
XO7P   ibufi  pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO7V   ibufi  cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1
XO8P   ibufq  pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=4 m=1
XO8V   ibufq  cgate vcc vcc sg13_hv_pmos w=41u l=2u ng=4 m=1

* pump, 35 uA PTAT and 65 uA Vbe over rppd
XOCP   icp    pgate vcc vcc sg13_hv_pmos w=28u l=2u ng=4 m=1
XOCV   icp    cgate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1

* ladder, one finger of each for 25 uA
XOTP   ivtune pgate vcc vcc sg13_hv_pmos w=7u  l=2u ng=1 m=1
XOTV   ivtune cgate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=1

* ============================================================================
* Wire loads
* ============================================================================
* Bias lines run across the chip to their consumers, estimated at 50 fF each.
XW1    ivco vss cparasitic c=50f
XW2    iiq vss cparasitic c=50f
XW3    idiv4 vss cparasitic c=50f
XW4    idiv8 vss cparasitic c=50f
XW5    idummy vss cparasitic c=50f
XW6    icmos vss cparasitic c=50f
XW7    ibufi vss cparasitic c=50f
XW8    ibufq vss cparasitic c=50f
XW9    icp vss cparasitic c=50f
XW11   ivtune vss cparasitic c=50f
XW10   pgate  vss cparasitic c=20f
.ends bias
