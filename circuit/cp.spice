* ----------------------------------------------------------------------------
* cp.spice  current-steering charge pump with replica amplifier
* ----------------------------------------------------------------------------
* Icp = ibias x (16 + code) / 16 from a binary mirror of ibias. The replica
* amplifier sets vbp so that a copy of the output branch at four times its scale,
* switches held on, balances at vctrl. The idle switches steer into idle, a
* node held at vctrl by its own two-stage buffer, so the replica node carries
* no pump current. The replica's hold capacitor returns to idle, so it moves
* with vctrl and draws nothing from the replica while vctrl slews. Junction
* areas are left at 0, so the kit subcircuits compute as, ad, ps and pd from w.
.subckt cp up upb dn dnb vctrl icp0 icp1 icp2 icp3 fast ibias vcc vdd vss

* ---- reference and amplifier bias ------------------------------------------
* Every ratioed leg uses 0.5 um fingers. A narrow finger carries less current
* per width, so legs of unequal finger width would not scale.
XMB0   ibias ibias vss   vss  sg13_lv_nmos w=32u   l=4u    ng=64 m=1  $ 100 uA diode, same as the fixed leg
XMB1   bc    ibias vss   vss  sg13_lv_nmos w=4u    l=4u    ng=8 m=1  $ 12.5 uA
XMB2   pb    vdd   bc    vss  sg13_hv_nmos w=4u    l=0.5u  ng=1 m=1  $ cascode keeps bc below 1.32 V
XMB3   pb    pb    vcc   vcc  sg13_hv_pmos w=10u   l=1u    ng=1 m=1  $ tail reference on vcc


* ---- source cascode bias ---------------------------------------------------
* vpc sits a source vsg and 0.6 V below vcc, so it tracks vcc and leaves the
* source 0.8 V of drop.
XMB7   cb    ibias vss   vss  sg13_lv_nmos w=4u    l=4u    ng=8 m=1  $ 12.5 uA
XMB8   vpc   vdd   cb    vss  sg13_hv_nmos w=4u    l=0.5u  ng=1 m=1  $ keeps cb below 1.32 V
XMB9   pd    pd    vcc   vcc  sg13_hv_pmos w=6u    l=2u    ng=1 m=1  $ same current density as the source
XMBR   pd    vpc   vss   rppd w=1e-6 l=190e-6 b=0 m=1                 $ 48 kOhm, 0.6 V
* ---- sink, binary legs -----------------------------------------------------
XMN0   n0    ibias vss   vss  sg13_lv_nmos w=32u   l=4u    ng=64 m=1  $ 100 uA, 4 um long for low gm
XMN1   n1    ibias vss   vss  sg13_lv_nmos w=2u    l=4u    ng=4 m=1  $ 6.25 uA
XMN2   n2    ibias vss   vss  sg13_lv_nmos w=4u    l=4u    ng=8 m=1  $ 12.5 uA
XMN3   n3    ibias vss   vss  sg13_lv_nmos w=8u    l=4u    ng=16 m=1  $ 25 uA
XMN4   n4    ibias vss   vss  sg13_lv_nmos w=16u   l=4u    ng=32 m=1  $ 50 uA
XSN0   sn    vdd   n0    vss  sg13_lv_nmos w=8u    l=0.13u ng=2 m=1  $ always on, same drop as the bits
XSN1   sn    icp0  n1    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ widths scale with leg current
XSN2   sn    icp1  n2    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XSN3   sn    icp2  n3    vss  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1
XSN4   sn    icp3  n4    vss  sg13_lv_nmos w=4u    l=0.13u ng=1 m=1

* ---- source ----------------------------------------------------------------
* On vcc, so that a 0.6 V overdrive (low gm, low noise) and a cascode fit
* with the output up to 0.95 V.
XMP0   spm   vbp   vcc   vcc  sg13_hv_pmos w=48u   l=2u    ng=4 m=1  $ 96 um2
XMPC   sp    vpc   spm   vcc  sg13_hv_pmos w=24u   l=0.5u  ng=2 m=1  $ small drain on sp

* ---- steering switches -----------------------------------------------------
* A threshold step between the two switches of a pair moves sn or sp by that
* step at every swap, and the node's charge goes into vctrl. The cascode keeps
* sp small, so the up pair stays short; the dn pair sees the mirror drains.
XSU1   vctrl upb   sp    vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 m=1  $ up on when upb is low
XSU2   idle  up    sp    vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 m=1
XSD1   vctrl dn    sn    vss  sg13_lv_nmos w=6u    l=0.26u ng=2 m=1  $ dn on when dn is high, 0.26 um for matching
XSD2   idle  dnb   sn    vss  sg13_lv_nmos w=6u    l=0.26u ng=2 m=1

* ---- replica branch, four times the output's scale --------------------
* The amplifier copies the replica's own noise onto the source at the ratio of
* scales, so a replica at four times the output keeps its share to a fifth.
XRP0   rpm   vbp   vcc   vcc  sg13_hv_pmos w=192u   l=2u    ng=16 m=1  $ same 12 um fingers as the source
XRPC   rp    vpc   rpm   vcc  sg13_hv_pmos w=96u   l=0.5u  ng=8 m=1
XRSU   rep   vss   rp    vdd  sg13_lv_pmos w=24u   l=0.13u ng=8 m=1  $ held on
XRSD   rep   vdd   rn    vss  sg13_lv_nmos w=24u   l=0.26u ng=8 m=1
XRN0   r0    ibias vss   vss  sg13_lv_nmos w=128u   l=4u    ng=256 m=1
XRN1   r1    ibias vss   vss  sg13_lv_nmos w=8u    l=4u    ng=16 m=1
XRN2   r2    ibias vss   vss  sg13_lv_nmos w=16u    l=4u    ng=32 m=1
XRN3   r3    ibias vss   vss  sg13_lv_nmos w=32u   l=4u     ng=64 m=1
XRN4   r4    ibias vss   vss  sg13_lv_nmos w=64u   l=4u    ng=128 m=1
XRS0   rn    vdd   r0    vss  sg13_lv_nmos w=32u   l=0.13u ng=4 m=1
XRS1   rn    icp0  r1    vss  sg13_lv_nmos w=2u    l=0.13u ng=4 m=1
XRS2   rn    icp1  r2    vss  sg13_lv_nmos w=4u    l=0.13u ng=4 m=1
XRS3   rn    icp2  r3    vss  sg13_lv_nmos w=8u    l=0.13u ng=4 m=1
XRS4   rn    icp3  r4    vss  sg13_lv_nmos w=16u    l=0.13u ng=4 m=1

* ---- replica amplifier -----------------------------------------------------
* vbp is the dominant pole. The loop through the source devices sees the hold
* capacitor with its 5 kOhm zero, returned to idle rather than to vss.
XA1T   a1t   pb    vcc   vcc  sg13_hv_pmos w=40u   l=1u    ng=4 m=1  $ 50 uA tail
XA1P   a1d   rep   a1t   vcc  sg13_hv_pmos w=20u   l=1u    ng=2 m=1  $ replica node on the diode side
XA1N   vbp   vctrl a1t   vcc  sg13_hv_pmos w=20u   l=1u    ng=2 m=1
XA1L   a1d   a1d   vss   vss  sg13_hv_nmos w=2u    l=1.5u  ng=1 m=1  $ hv, vbp sits near 1.3 V
XA1M   vbp   a1d   vss   vss  sg13_hv_nmos w=2u    l=1.5u  ng=1 m=1
XA1B   vbp   vcc   cap_cmim w=12u l=12u m=1                          $ 0.2 pF with the source gates
XA1R   rep   a1z   vss   rppd w=1e-6 l=20e-6 b=0 m=1                  $ 5 kOhm zero
XA1H   a1z   idle  cap_cmim w=26u l=26u m=1                          $ 1 pF, bottom plate on idle

* ---- idle buffer -----------------------------------------------------------
* Two stages, so the idle node stays within a few millivolts of vctrl with the
* mismatch of the steered-off currents flowing into it. The output source
* carries more than the largest Icp, because one idle switch stays on alone
* for the length of a skew pulse. Each millivolt between idle and vctrl moves
* about 0.14 fC a cycle into vctrl at 0.3 V, where the sink's mirror leaves
* saturation, so the first stage carries four times the current and area of a
* stage fast enough for slew: its offset halves, and its speed stays.
XMB4   bl    ibias vss   vss  sg13_lv_nmos w=8u    l=4u    ng=16 m=1 $ 25 uA
XMB5   bl    bl    vdd   vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2 m=1
XMB6   b1t   pb    vcc   vcc  sg13_hv_pmos w=320u  l=1u    ng=32 m=1 $ 400 uA tail
XB1P   b1d   idle  b1t   vcc  sg13_hv_pmos w=160u  l=0.75u ng=32 m=1 $ 120 um2; 0.75 um for less length spread
XB1N   b1o   vctrl b1t   vcc  sg13_hv_pmos w=160u  l=0.75u ng=32 m=1
XB1L   b1d   b1d   vss   vss  sg13_lv_nmos w=32u   l=1u    ng=16 m=1 $ 32 um2, the offset's largest share
XB1M   b1o   b1d   vss   vss  sg13_lv_nmos w=32u   l=1u    ng=16 m=1
XB2N   idle  b1o   vss   vss  sg13_lv_nmos w=40u   l=1u    ng=20 m=1 $ the loads' current density, so both first-stage drains match
XB2P   idle  bl    vdd   vdd  sg13_lv_pmos w=80u   l=0.5u  ng=20 m=1 $ 250 uA
XB2C   b1o   b2z   cap_cmim w=12u l=12u m=1                          $ 0.23 pF Miller capacitor, four times for four times gm
XB2R   b2z   idle  vss   rppd w=1e-6 l=2e-6 b=0 m=1                   $ zero resistor

* ---- fast setting, level shift ---------------------------------------------
* With fast high a second sink and source at three times the first, each with
* its own steering pair, add their currents, so the pump delivers four times
* Icp at every code. The fast pairs are narrower than three times the first
* pair, because their drains load vctrl and idle when fast is low.
XFI1   fastb fast  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  $ logic inverter
XFI2   fastb fast  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XFI3   fastd fastb vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  $ one stage later than fastb, see XGU3
XFI4   fastd fastb vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1

* A mirror rather than a cross-coupled pair, so the shifter has one operating
* point. The latch started the solver's search with both pull-downs off and
* lost the operating point of a pfdcp sample at typ.
XFL1   fm1   fast  vss   vss  sg13_hv_nmos w=1u    l=1u    ng=1 m=1  $ mirror current, only while fast is high
XFL3   fm1   fm1   vcc   vcc  sg13_hv_pmos w=1u    l=1u    ng=1 m=1
XFL4   fh    fm1   vcc   vcc  sg13_hv_pmos w=2u    l=1u    ng=1 m=1  $ twice XFL1's current lifts fh to vcc
XFL2   fh    fastb vss   vss  sg13_hv_nmos w=2u    l=0.45u ng=1 m=1  $ holds fh low while fast is low
XFL5   fhb   fh    vcc   vcc  sg13_hv_pmos w=2u    l=0.45u ng=1 m=1  $ inverter on vcc, high threshold so fhb
XFL6   fhb   fh    vss   vss  sg13_hv_nmos w=0.5u  l=1u    ng=1 m=1  $ falls only once fh has turned XFG2 off

* ---- fast switch drive -----------------------------------------------------
* Minimum pass gates, so that with fast low each detector output carries only
* their off junctions, the same on all four. The fast switches then lag the
* first pair by about the same delay on both sides.
XGU1   gu    fast  up    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ pass gate, up to XFU2
XGU2   gu    fastb up    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XGU3   gu    fastd vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1  $ holds the switch off, after XFK is on
XGV1   gub   fast  upb   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ pass gate, upb to XFU1
XGV2   gub   fastb upb   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XGV3   gub   fastd vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1  $ holds the switch off
XGD1   gd    fast  dn    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ pass gate, dn to XFD1
XGD2   gd    fastb dn    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XGD3   gd    fastb vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ holds the switch off
XGE1   gdb   fast  dnb   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ pass gate, dnb to XFD2
XGE2   gdb   fastb dnb   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XGE3   gdb   fastb vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ holds the switch off

* ---- fast sink reference ---------------------------------------------------
* The fast legs mirror a diode of their own, fed by an always-on copy of ibias,
* because their channels swing between triode and saturation as the setting
* changes. With the legs on ibias the dn current read 7% low 20 ns after fast
* fell.
XFM1   fm    ibias vss   vss  sg13_lv_nmos w=32u   l=4u    ng=64 m=1  $ 100 uA, same as the reference diode
XFM2   fm    fm    vdd   vdd  sg13_lv_pmos w=20u   l=1u    ng=4 m=1  $ 1:1 mirror into ibf
XFM3   ibf   fm    vdd   vdd  sg13_lv_pmos w=20u   l=1u    ng=4 m=1
XFM4   ibf   ibf   vss   vss  sg13_lv_nmos w=16u   l=2u    ng=32 m=1  $ 100 uA diode at the fast legs' length

* ---- fast sink, three times the binary legs ---------------------------------
* Half the length of the first sink, against a diode of the same length, to
* keep ibf's load small. A 2 um copy on the 4 um diode carried 2.55 times.
XFN0   f0    ibf   vss   vss  sg13_lv_nmos w=48u   l=2u    ng=96 m=1  $ 300 uA
XFN1   f1    ibf   vss   vss  sg13_lv_nmos w=3u    l=2u    ng=6 m=1   $ 18.75 uA
XFN2   f2    ibf   vss   vss  sg13_lv_nmos w=6u    l=2u    ng=12 m=1  $ 37.5 uA
XFN3   f3    ibf   vss   vss  sg13_lv_nmos w=12u   l=2u    ng=24 m=1  $ 75 uA
XFN4   f4    ibf   vss   vss  sg13_lv_nmos w=24u   l=2u    ng=48 m=1  $ 150 uA
XFS0   snf   vdd   f0    vss  sg13_lv_nmos w=48u   l=0.13u ng=12 m=1 $ six times the bit switches, half their drop for XFD1's
XFS1   snf   icp0  f1    vss  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1
XFS2   snf   icp1  f2    vss  sg13_lv_nmos w=6u    l=0.13u ng=2 m=1
XFS3   snf   icp2  f3    vss  sg13_lv_nmos w=12u   l=0.13u ng=3 m=1
XFS4   snf   icp3  f4    vss  sg13_lv_nmos w=24u   l=0.13u ng=6 m=1
XFKN   snf   fastb vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ holds snf while off, since it floats while the solver finds ibf
XFD1   vctrl gd    snf   vss  sg13_lv_nmos w=6u    l=0.13u ng=2 m=1  $ 1.5 times XSD1's drop, 18 um at 0.26 um put 11 fF on vctrl
XFD2   idle  gdb   snf   vss  sg13_lv_nmos w=6u    l=0.13u ng=2 m=1  $ 1.5 times XSD2's drop, to keep idle's load small

* ---- fast source, three times the source ------------------------------------
* The gates are switched rather than the drain, so that with fast low vbp
* carries only the pass gate's junctions and the replica loop keeps its pole.
XFG1   vbpf  fhb   vbp   vcc  sg13_hv_pmos w=4u    l=0.45u ng=1 m=1  $ passes vbp while fast is high
XFG3   vbpf  fh    vbp   vss  sg13_hv_nmos w=4u    l=0.45u ng=1 m=1  $ vbp reaches 0.86 V at slow, too low for XFG1 alone
XFG2   vbpf  fh    vcc   vcc  sg13_hv_pmos w=2u    l=0.45u ng=1 m=1  $ holds the fast source off
XFP0   spfm  vbpf  vcc   vcc  sg13_hv_pmos w=144u  l=2u    ng=12 m=1 $ 288 um2, same 12 um fingers as the source
XFPC   spf   vpcf  spfm  vcc  sg13_hv_pmos w=72u   l=0.5u  ng=6 m=1

* With fast low the cascode is switched off too and spfm is tied to vcc, so
* no node of the fast source floats between two off devices. A floating spfm
* failed the operating point of pfdcp's first two samples at typ.
XFC1   vpcf  fhb   vpc   vcc  sg13_hv_pmos w=2u    l=0.45u ng=1 m=1  $ passes vpc while fast is high
XFC3   vpcf  fh    vpc   vss  sg13_hv_nmos w=2u    l=0.45u ng=1 m=1  $ with XFC1 a transmission gate
XFC2   vpcf  fh    vcc   vcc  sg13_hv_pmos w=1u    l=0.45u ng=1 m=1  $ cascode off while fast is low
XFH    spfm  fh    vcc   vcc  sg13_hv_pmos w=2u    l=0.45u ng=1 m=1  $ spfm to vcc while fast is low
XFU1   vctrl gub   spf   vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 m=1  $ three times XSU1's drop, the cascode has the headroom
XFU2   idle  gu    spf   vdd  sg13_lv_pmos w=12u   l=0.13u ng=4 m=1  $ 1.5 times XSU2's drop, spf reached 1.34 V at 6 um
XFK    spf   fastb vss   vss  sg13_lv_nmos w=4u    l=0.13u ng=1 m=1  $ takes the fast source's current as fast falls, since spf reached 1.71 V at 0.5 um

* ---- wire loads ------------------------------------------------------------
XWV    vctrl vss   cparasitic c=10f   $ output to the filter
XWS    sp    vss   cparasitic c=3f
XWN    sn    vss   cparasitic c=3f
XWB    vbp   vss   cparasitic c=5f
XWI    idle  vss   cparasitic c=5f
XWSF   spf   vss   cparasitic c=3f
XWNF   snf   vss   cparasitic c=3f
XWBF   vbpf  vss   cparasitic c=5f

.ends cp
