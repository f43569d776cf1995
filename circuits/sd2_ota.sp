* ============================================================================
* sd2_ota.sp  TAT folded-cascode OTA with switched-capacitor CMFB
* ============================================================================

* Every TAT slice repeats the MD/MS pair as separate instances. The kit draws
* one w and l shift per instance whatever its m, so slicing the pair, the
* folding sources and the sinks averages that shift down.

.subckt sd2_ota inp inn outp outn ibias p1 p1b p2 p2b vdd vss

* ----------------------------------------------------------------------------
* Bias network, all from the ibias current
* ----------------------------------------------------------------------------

* reference diode and mirrors
XMBD      ibias  ibias  bm     vss  sg13_lv_nmos w=2.0u l=0.13u m=2  $ TAT 2/1, (W/L)eq 10.3, unit of every NMOS mirror
XMBS      bm     ibias  vss    vss  sg13_lv_nmos w=2.0u l=0.13u m=1
XMTD      tail   ibias  tm     vss  sg13_lv_nmos w=2.0u l=0.13u m=36  $ 18 units, 160 uA, Vds 0.24 V at vcmi 0.75 V
XMTS      tm     ibias  vss    vss  sg13_lv_nmos w=2.0u l=0.13u m=18
XMB1D     vbp    ibias  b1m    vss  sg13_lv_nmos w=2.0u l=0.13u m=2  $ 10 uA into the folding replica
XMB1S     b1m    ibias  vss    vss  sg13_lv_nmos w=2.0u l=0.13u m=1
XMB3D     vcp    ibias  b3m    vss  sg13_lv_nmos w=2.0u l=0.13u m=2  $ 10 uA into the PMOS cascode bias
XMB3S     b3m    ibias  vss    vss  sg13_lv_nmos w=2.0u l=0.13u m=1

* folding replica, 1/18 of one folding side with its resistor
XRB       vdd    vbpr   vss  rppd w=1u l=18u b=0  $ 18 times the folding resistor
XMB2D     vbp    vbp    b2m    vdd  sg13_lv_pmos w=2.0u l=0.13u m=8  $ TAT 8/6 of 2 um, a third of one folding slice
XMB2S     b2m    vbp    vbpr   vdd  sg13_lv_pmos w=2.0u l=0.13u m=6

* PMOS cascode bias, stacked replica
* The folding replica XMB9 shares its gate with the cascode replica XMB4, so
* it sits in triode at a drop that scales with the overdrive. The folding
* source then keeps its vdsat plus about 40 to 60 mV over the corners.
XRC       vdd    vcpr   vss  rppd w=1u l=18u b=0  $ same drop as the folding resistor
XMB9D     vcpb   vcp    b9m    vdd  sg13_lv_pmos w=3.0u l=0.13u m=2  $ TAT 2/1, folding-source unit
XMB9S     b9m    vcp    vcpr   vdd  sg13_lv_pmos w=3.0u l=0.13u m=1
XMB4D     vcp    vcp    b4m    vdd  sg13_lv_pmos w=0.5u l=0.13u m=2  $ TAT 2/1, cascode unit at a higher density
XMB4S     b4m    vcp    vcpb   vdd  sg13_lv_pmos w=0.5u l=0.13u m=1

* NMOS cascode bias, stacked replica
XMB5D     vcn    vbp    b5m    vdd  sg13_lv_pmos w=2.0u l=0.13u m=4  $ 10 uA from the folding replica gate
XMB5S     b5m    vbp    vdd    vdd  sg13_lv_pmos w=2.0u l=0.13u m=2
XMB6D     vcn    vcn    b6m    vss  sg13_lv_nmos w=0.35u l=0.13u m=2  $ TAT 2/1, cascode unit at a higher density
XMB6S     b6m    vcn    vcnb   vss  sg13_lv_nmos w=0.35u l=0.13u m=1
XMB10D    vcnb   vcn    b10m   vss  sg13_lv_nmos w=0.7u l=0.13u m=2  $ TAT 2/1, sink unit in triode, sets the sink's vds
XMB10S    b10m   vcn    vcnr   vss  sg13_lv_nmos w=0.7u l=0.13u m=1
XRN       vcnr   vss    vss  rppd w=1u l=20u b=0  $ same drop as the sink resistor

* CMFB reference, 1/18 of the sinks at the branch current
* The branch current is the folding current less half the tail, so the
* replica takes the same difference: a folding replica with its resistor
* sources 1/18 of one folding side and a mirror sinks 1/36 of the tail.
XRF       vdd    vfr    vss  rppd w=1u l=18u b=0
XMB7D     vbr    vbp    b7m    vdd  sg13_lv_pmos w=1.8u l=0.13u m=8  $ XMB2 less 10%, for its 0.15 V more drain voltage
XMB7S     b7m    vbp    vfr    vdd  sg13_lv_pmos w=1.8u l=0.13u m=6
XMB11D    vbr    ibias  b11m   vss  sg13_lv_nmos w=1.08u l=0.13u m=2  $ 1/36 of the tail; 1.08 um makes up the narrow unit's loss
XMB11S    b11m   ibias  vss    vss  sg13_lv_nmos w=1.08u l=0.13u m=1
XMB8D     vbr    vbr    b8m    vss  sg13_lv_nmos w=2.2u l=0.13u m=2  $ 1/18 of the sinks, as the replica currents
XMB8S     b8m    vbr    vbrr   vss  sg13_lv_nmos w=2.2u l=0.13u m=1
XRR       vbrr   vss    vss  rppd w=1u l=36u b=0  $ 18 times the sink resistor

* output common-mode reference, vdd/2
* The headroom above and below the outputs both scale with the supply, so
* the outputs sit at vdd/2 rather than at vcm (0.54 V at 1.08 V).
XRM1      vdd    vcmo   vss  rppd w=0.5u l=96u b=0  $ about 50 kohm each, 12 uA
XRM2      vcmo   vss    vss  rppd w=0.5u l=96u b=0
XCM       vcmo   vss    cap_cmim w=3.1u l=3.1u m=10  $ holds vcmo against the C2 switches' charge

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* inp drives the folding node of outn, so outp rises with inp
XM1PD_1   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3  $ 8 slices of TAT 3/2, (W/L)eq 591, gm/ID 24 to 27 at 80 uA; NS = 2 puts the mismatch weight on twice the MS area
XM1PS_1   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_2   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_2   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_3   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_3   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_4   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_4   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_5   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_5   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_6   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_6   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_7   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_7   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1PD_8   foldn  inp    1pm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1PS_8   1pm    inp    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_1   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3  $ 8 slices of TAT 3/2, (W/L)eq 591, gm/ID 24 to 27 at 80 uA
XM1NS_1   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_2   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_2   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_3   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_3   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_4   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_4   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_5   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_5   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_6   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_6   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_7   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_7   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2
XM1ND_8   foldp  inn    1nm    vss  sg13_lv_nmos w=8.0u l=0.13u m=3
XM1NS_8   1nm    inn    tail   vss  sg13_lv_nmos w=8.0u l=0.13u m=2

* ----------------------------------------------------------------------------
* Folding sources, degenerated
* ----------------------------------------------------------------------------

XR2P_1    vdd    degp   vss  rppd w=1u l=3.0u b=0  $ three units in parallel, about 280 ohm, divides the source gm and its noise by 1.7
XR2P_2    vdd    degp   vss  rppd w=1u l=3.0u b=0
XR2P_3    vdd    degp   vss  rppd w=1u l=3.0u b=0
XR2N_1    vdd    degn   vss  rppd w=1u l=3.0u b=0  $ three units in parallel, about 280 ohm, divides the source gm and its noise by 1.7
XR2N_2    vdd    degn   vss  rppd w=1u l=3.0u b=0
XR2N_3    vdd    degn   vss  rppd w=1u l=3.0u b=0
XM2PD_1   foldp  vbp    2pm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8  $ 6 slices of TAT 8/6, (W/L)eq 950, 180 uA; NS close to ND halves the threshold weight on MS
XM2PS_1   2pm    vbp    degp   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2PD_2   foldp  vbp    2pm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2PS_2   2pm    vbp    degp   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2PD_3   foldp  vbp    2pm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2PS_3   2pm    vbp    degp   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2PD_4   foldp  vbp    2pm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2PS_4   2pm    vbp    degp   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2PD_5   foldp  vbp    2pm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2PS_5   2pm    vbp    degp   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2PD_6   foldp  vbp    2pm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2PS_6   2pm    vbp    degp   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2ND_1   foldn  vbp    2nm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8  $ 6 slices of TAT 8/6, (W/L)eq 950, 180 uA
XM2NS_1   2nm    vbp    degn   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2ND_2   foldn  vbp    2nm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2NS_2   2nm    vbp    degn   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2ND_3   foldn  vbp    2nm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2NS_3   2nm    vbp    degn   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2ND_4   foldn  vbp    2nm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2NS_4   2nm    vbp    degn   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2ND_5   foldn  vbp    2nm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2NS_5   2nm    vbp    degn   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6
XM2ND_6   foldn  vbp    2nm    vdd  sg13_lv_pmos w=6.0u l=0.13u m=8
XM2NS_6   2nm    vbp    degn   vdd  sg13_lv_pmos w=6.0u l=0.13u m=6

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

* One instance a half: a cascode's own mismatch barely moves the offset.
XM3PD     outp   vcp    3pm    vdd  sg13_lv_pmos w=3.0u l=0.13u m=48  $ TAT 2/1, (W/L)eq 369, weak inversion for headroom
XM3PS     3pm    vcp    foldp  vdd  sg13_lv_pmos w=3.0u l=0.13u m=24
XM3ND     outn   vcp    3nm    vdd  sg13_lv_pmos w=3.0u l=0.13u m=48  $ TAT 2/1, (W/L)eq 369, weak inversion for headroom
XM3NS     3nm    vcp    foldn  vdd  sg13_lv_pmos w=3.0u l=0.13u m=24
XM4PD     outp   vcn    4pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=32  $ TAT 2/1, (W/L)eq 164
XM4PS     4pm    vcn    casp   vss  sg13_lv_nmos w=2.0u l=0.13u m=16
XM4ND     outn   vcn    4nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=32  $ TAT 2/1, (W/L)eq 164
XM4NS     4nm    vcn    casn   vss  sg13_lv_nmos w=2.0u l=0.13u m=16

* ----------------------------------------------------------------------------
* Output sinks, gates on the CMFB node
* ----------------------------------------------------------------------------

XM5PD_1   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4  $ 10 slices of TAT 4/2, (W/L)eq 205, 100 uA
XM5PS_1   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_2   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_2   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_3   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_3   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_4   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_4   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_5   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_5   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_6   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_6   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_7   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_7   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_8   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_8   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_9   casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_9   5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5PD_10  casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5PS_10  5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_1   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4  $ 10 slices of TAT 4/2, (W/L)eq 205, 100 uA
XM5NS_1   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_2   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_2   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_3   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_3   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_4   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_4   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_5   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_5   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_6   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_6   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_7   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_7   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_8   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_8   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_9   casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_9   5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XM5ND_10  casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u l=0.13u m=4
XM5NS_10  5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u l=0.13u m=2
XR5P      sinkp  vss    vss  rppd w=2u l=4.0u b=0  $ about 580 ohm, 58 mV: degenerates the sink against its threshold mismatch
XR5N      sinkn  vss    vss  rppd w=2u l=4.0u b=0  $ about 580 ohm, 58 mV: degenerates the sink against its threshold mismatch

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB, C1 = 10 C2
* ----------------------------------------------------------------------------

* C2 is charged to vcm - vbr on p1 and shares charge with C1 on p2. The
* gate resistor lets the testbench open the common-mode loop at cmg.

XC1P      outp   cmfb   cap_cmim w=3.1u l=3.1u m=10  $ C1, 10 Cc of 14.9 fF
XC1N      outn   cmfb   cap_cmim w=3.1u l=3.1u m=10
XC2P      c2tp   c2bp   cap_cmim w=3.1u l=3.1u       $ C2, one Cc
XC2N      c2tn   c2bn   cap_cmim w=3.1u l=3.1u
XRG       cmfb   cmg    vss  rppd w=1u l=1u b=0      $ about 330 ohm, pole near 2 GHz

XSAPN     c2tp   p1     vcmo   vss  sg13_lv_nmos w=0.5u l=0.2u  $ switches load only 15 fF, L 0.2 um
XSAPP     c2tp   p1b    vcmo   vdd  sg13_lv_pmos w=1u l=0.2u
XSBPN     c2bp   p1     vbr    vss  sg13_lv_nmos w=0.5u l=0.2u
XSBPP     c2bp   p1b    vbr    vdd  sg13_lv_pmos w=1u l=0.2u
XSCPN     c2tp   p2     outp   vss  sg13_lv_nmos w=0.5u l=0.2u
XSCPP     c2tp   p2b    outp   vdd  sg13_lv_pmos w=1u l=0.2u
XSDPN     c2bp   p2     cmfb   vss  sg13_lv_nmos w=0.5u l=0.2u
XSDPP     c2bp   p2b    cmfb   vdd  sg13_lv_pmos w=1u l=0.2u
XSANN     c2tn   p1     vcmo   vss  sg13_lv_nmos w=0.5u l=0.2u  $ switches load only 15 fF, L 0.2 um
XSANP     c2tn   p1b    vcmo   vdd  sg13_lv_pmos w=1u l=0.2u
XSBNN     c2bn   p1     vbr    vss  sg13_lv_nmos w=0.5u l=0.2u
XSBNP     c2bn   p1b    vbr    vdd  sg13_lv_pmos w=1u l=0.2u
XSCNN     c2tn   p2     outn   vss  sg13_lv_nmos w=0.5u l=0.2u
XSCNP     c2tn   p2b    outn   vdd  sg13_lv_pmos w=1u l=0.2u
XSDNN     c2bn   p2     cmfb   vss  sg13_lv_nmos w=0.5u l=0.2u
XSDNP     c2bn   p2b    cmfb   vdd  sg13_lv_pmos w=1u l=0.2u

.ends sd2_ota
