* ----------------------------------------------------------------------------
* vtune.spice  vctrl force buffer and window comparators
* ----------------------------------------------------------------------------
* The ladder carries the bias block's constant current (iref, 25 uA), so its
* taps are fixed voltages. The buffer compares vctrl / 3 with a tap at 0.1 V
* to 0.3 V, which keeps its PMOS input pair on vdd alone. Junction areas are
* left at 0, so the kit subcircuits compute as, ad, ps and pd from w.
.subckt vtune vctrl force sel0 sel1 sel2 high low iref vdd vss

* ---- bias ------------------------------------------------------------------
XRB    vdd   nb    vss   rppd w=0.5e-6 l=150e-6 b=0 m=1   $ about 10 uA, always on for the comparators
XMB1   nb    nb    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1 m=1
XMB2   pc    nb    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1 m=1  $ comparator PMOS bias
XMB3   pc    pc    vdd   vdd  sg13_lv_pmos w=4u    l=1u    ng=1 m=1
XMB4   ef    nb    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1 m=1  $ buffer bias, on with force
XMB5   pf    force ef    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1
XMB6   pf    pf    vdd   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1 m=1
XMB7   pf    force vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  $ parks pf at vdd when released

* ---- logic -----------------------------------------------------------------
XMI1   forceb force vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMI2   forceb force vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMI3   sel0b sel0  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMI4   sel0b sel0  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMI5   sel1b sel1  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMI6   sel1b sel1  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMI7   sel2b sel2  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMI8   sel2b sel2  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1

* ---- ladder, 18 units of 0.05 V -------------------------------------------
XRL1   t1    vss   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1   $ 0.3% under 2 kOhm, centres the spread of iref x rppd
XRL2   t2    t1    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL3   t3    t2    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL4   t4    t3    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL5   t5    t4    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL6   t6    t5    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL7   t7    t6    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL8   t8    t7    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL9   t9    t8    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL10  t10   t9    vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL11  t11   t10   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL12  t12   t11   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL13  t13   t12   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL14  t14   t13   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL15  t15   t14   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL16  t16   t15   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL17  t17   t16   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1
XRL18  iref  t17   vss   rppd w=2e-6 l=15.09e-6 b=0 m=1

* ---- target select ---------------------------------------------------------
* sel 0 to 4 pick t2 to t6 (0.1 V to 0.3 V), which is vctrl / 3 at the target.
XMS1   sa    sel0b t2    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1  $ taps stay below 0.3 V, NMOS passes suffice
XMS2   sa    sel0  t3    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMS3   sb    sel0b t4    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMS4   sb    sel0  t5    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMS5   sc    sel1b sa    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMS6   sc    sel1  sb    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMS7   ref   sel2b sc    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMS8   ref   sel2  t6    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1

* ---- vctrl divider ---------------------------------------------------------
XRD1   vctrl d1    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1   $ 40 kOhm units, own ratio, light load on vctrl
XRD2   d1    d2    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD3   d2    d3    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD4   d3    d4    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD5   d4    d5    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD6   d5    fb    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD7   fb    d7    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD8   d7    d8    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XRD9   d8    d9    vss   rppd w=0.5e-6 l=77e-6 b=0 m=1
XMD1   d9    force vss   vss  sg13_hv_nmos w=20u   l=0.45u ng=2 m=1  $ opens the divider when released, hv for low leakage

* ---- force buffer ----------------------------------------------------------
XMA1   at    pf    vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 m=1  $ 20 uA tail
XMA2   ad    fb    at    vdd  sg13_lv_pmos w=8u    l=1u    ng=1 m=1  $ fb on the diode side, small gate on the divider
XMA3   ao    ref   at    vdd  sg13_lv_pmos w=8u    l=1u    ng=1 m=1
XMA4   ad    ad    vss   vss  sg13_lv_nmos w=4u    l=2u    ng=1 m=1  $ low vgs keeps the pair saturated at 0.1 V in
XMA5   ao    ad    vss   vss  sg13_lv_nmos w=4u    l=2u    ng=1 m=1
XMA6   ao    forceb vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1  $ holds the output stage off when released
XMA7   at    forceb vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1  $ grounds the idle amplifier, no floating node
XMA8   ad    forceb vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMO1   vctrl pf    so1   vdd  sg13_lv_pmos w=160u  l=0.5u  ng=16 m=1 $ 800 uA, still 600 uA in triode at 0.9 V and slow
XMO2   vctrl ao    so2   vss  sg13_lv_nmos w=96u   l=0.5u  ng=12 m=1 $ sinks 1 mA at 0.3 V against the pump
XMO3   so1   forceb vdd  vdd  sg13_lv_pmos w=160u  l=0.13u ng=16 m=1  $ off when released: the stack cuts leakage into vctrl
XMO4   so2   force vss   vss  sg13_lv_nmos w=96u   l=0.13u ng=12 m=1
XCC    ao    cz    cap_cmim w=12u l=12u m=1                          $ 0.22 pF Miller capacitor
XRZ    cz    cw    vss   rppd w=1e-6 l=6e-6 b=0 m=1                   $ 1.5 kOhm, with the switch a 2 kOhm zero
XCWN   cw    force vctrl vss  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1  $ takes the capacitor off vctrl when released
XCWP   cw    forceb vctrl vdd sg13_lv_pmos w=4u    l=0.13u ng=1 m=1

* ---- window comparators ----------------------------------------------------
XCL1   lt    pc    vdd   vdd  sg13_lv_pmos w=2u    l=1u    ng=1 m=1  $ low: PMOS pair at 0.3 V
XCL2   ld    t6    lt    vdd  sg13_lv_pmos w=4u    l=1u    ng=1 m=1
XCL3   lo    vctrl lt    vdd  sg13_lv_pmos w=4u    l=1u    ng=1 m=1
XCL4   ld    ld    vss   vss  sg13_lv_nmos w=1u    l=1u    ng=1 m=1
XCL5   lo    ld    vss   vss  sg13_lv_nmos w=1u    l=1u    ng=1 m=1
XCL6   lb    lo    vss   vss  sg13_lv_nmos w=2u    l=1u    ng=2 m=1  $ twice the load diode, trips where lo meets ld
XCL7   lb    pc    vdd   vdd  sg13_lv_pmos w=2u    l=1u    ng=1 m=1
XCL8   low   lb    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XCL9   low   lb    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XCH1   ht    nb    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1 m=1  $ high: NMOS pair at 0.9 V
XCH2   hd    vctrl ht    vss  sg13_lv_nmos w=4u    l=1u    ng=1 m=1
XCH3   ho    iref  ht    vss  sg13_lv_nmos w=4u    l=1u    ng=1 m=1
XCH4   hd    hd    vdd   vdd  sg13_lv_pmos w=2u    l=1u    ng=1 m=1
XCH5   ho    hd    vdd   vdd  sg13_lv_pmos w=2u    l=1u    ng=1 m=1
XCH6   hb    ho    vdd   vdd  sg13_lv_pmos w=4u    l=1u    ng=2 m=1  $ an inverter here tripped 68 mV late at slow
XCH7   hb    nb    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1 m=1
XCH8   high  hb    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XCH9   high  hb    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1

* ---- wire loads ------------------------------------------------------------
XWV    vctrl vss   cparasitic c=10f   $ output to the filter
XWR    ref   vss   cparasitic c=3f

.ends vtune
