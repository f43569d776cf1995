* ============================================================================
* sd2_ota2.sp  half-current TAT folded-cascode OTA, second integrator
* ============================================================================

* Same circuit and bias as sd2_ota at half the branch currents, one TAT for
* each device in place of the slices. The bias legs run at the 10 uA of
* sd2_ota, so each replica stands for 1/9 of its device rather than 1/18.
* The folding and sink resistors drop about 15 and 18 mV, against 50 and
* 58 mV in sd2_ota, because at 1.08 V the cascodes need that headroom at
* the ends of the swing.

.subckt sd2_ota2 inp inn outp outn ibias p1 p1b p2 p2b vdd vss

* ----------------------------------------------------------------------------
* Bias network, all from the ibias current
* ----------------------------------------------------------------------------

* reference diode and mirrors
XMBD      ibias  ibias  bm     vss  sg13_lv_nmos w=1.0u  l=0.13u m=2   $ TAT 2/1, 5 uA, unit of every NMOS mirror
XMBS      bm     ibias  vss    vss  sg13_lv_nmos w=1.0u  l=0.13u m=1
XMTD      tail   ibias  tm     vss  sg13_lv_nmos w=1.0u  l=0.13u m=36  $ 18 units, the density of the sd2_ota tail
XMTS      tm     ibias  vss    vss  sg13_lv_nmos w=1.0u  l=0.13u m=18
XMB1D     vbp    ibias  b1m    vss  sg13_lv_nmos w=2.0u  l=0.13u m=2   $ 10 uA into the folding replica
XMB1S     b1m    ibias  vss    vss  sg13_lv_nmos w=2.0u  l=0.13u m=1
XMB3D     vcp    ibias  b3m    vss  sg13_lv_nmos w=2.0u  l=0.13u m=2   $ 10 uA into the PMOS cascode bias
XMB3S     b3m    ibias  vss    vss  sg13_lv_nmos w=2.0u  l=0.13u m=1

* folding replica, 1/9 of one folding side with its resistor
XRB       vdd    vbpr   vss  rppd w=1u l=4.5u b=0                       $ 9 times the folding resistor
XMB2D     vbp    vbp    b2m    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=8  $ TAT 8/6 of 2 um, 10 uA, 1/9 of a folding side
XMB2S     b2m    vbp    vbpr   vdd  sg13_lv_pmos w=2.0u  l=0.13u m=6

* PMOS cascode bias, stacked replica
* XMB9 shares its gate with the cascode replica XMB4 and sits in triode at a
* drop that scales with the overdrive, which the folding source keeps.
XRC       vdd    vcpr   vss  rppd w=1u l=4.5u b=0                       $ same drop as the folding resistor
XMB9D     vcpb   vcp    b9m    vdd  sg13_lv_pmos w=5.0u  l=0.13u m=2  $ TAT 2/1, folding-source unit in triode under vcp
XMB9S     b9m    vcp    vcpr   vdd  sg13_lv_pmos w=5.0u  l=0.13u m=1
XMB4D     vcp    vcp    b4m    vdd  sg13_lv_pmos w=0.65u l=0.13u m=2   $ cascode unit at a higher density
XMB4S     b4m    vcp    vcpb   vdd  sg13_lv_pmos w=0.65u l=0.13u m=1

* NMOS cascode bias, stacked replica
XRS       vdd    vsr    vss  rppd w=1u l=4.5u b=0  $ same drop as the folding resistor, so XMB5 copies XMB2
XMB5D     vcn    vbp    b5m    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=8   $ copy of XMB2, so its current tracks the replica's
XMB5S     b5m    vbp    vsr    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=6
XMB6D     vcn    vcn    b6m    vss  sg13_lv_nmos w=0.3u  l=0.13u m=2   $ cascode unit at a higher density
XMB6S     b6m    vcn    vcnb   vss  sg13_lv_nmos w=0.3u  l=0.13u m=1
XMB10D    vcnb   vcn    b10m   vss  sg13_lv_nmos w=0.7u  l=0.13u m=2   $ sink unit in triode, sets the sink's vds
XMB10S    b10m   vcn    vcnr   vss  sg13_lv_nmos w=0.7u  l=0.13u m=1
XRN       vcnr   vss    vss  rppd w=1u l=8u  b=0                       $ same drop as the sink resistor

* CMFB reference, 1/9 of the sinks at the branch current
* The branch current is the folding current less half the tail, so the
* replica sources 1/9 of one folding side and sinks 1/18 of the tail.
XRF       vdd    vfr    vss  rppd w=1u l=4.5u b=0  $ same drop as the folding resistor
XMB7D     vbr    vbp    b7m    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=8   $ copy of XMB2, 1/9 of a folding side
XMB7S     b7m    vbp    vfr    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=6
XMB11D    vbr    ibias  b11m   vss  sg13_lv_nmos w=1.0u  l=0.13u m=2   $ one unit, 1/18 of the tail
XMB11S    b11m   ibias  vss    vss  sg13_lv_nmos w=1.0u  l=0.13u m=1
XMB8D     vbr    vbr    b8m    vss  sg13_lv_nmos w=3.3u  l=0.13u m=2  $ TAT 2/1 of 3.3 um, 1/9 of a sink at the branch current
XMB8S     b8m    vbr    vbrr   vss  sg13_lv_nmos w=3.3u  l=0.13u m=1
XRR       vbrr   vss    vss  rppd w=1u l=9u  b=0                       $ 9 times the sink resistor

* output common-mode reference, vdd/2
XRM1      vdd    vcmo   vss  rppd w=0.5u l=96u b=0                     $ about 50 kohm each
XRM2      vcmo   vss    vss  rppd w=0.5u l=96u b=0
XCM       vcmo   vss    cap_cmim w=3.1u l=3.1u m=10  $ holds vcmo against the C2 switches' charge

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* inp drives the folding node of outn, so outp rises with inp
XM1PD     foldn  inp    1pm    vss  sg13_lv_nmos w=4.0u  l=0.13u m=12  $ TAT 12/8 of 4 um, 45 uA; OTA2's offset counts divided by the first integrator's gain
XM1PS     1pm    inp    tail   vss  sg13_lv_nmos w=4.0u  l=0.13u m=8
XM1ND     foldp  inn    1nm    vss  sg13_lv_nmos w=4.0u  l=0.13u m=12  $ TAT 12/8 of 4 um, 45 uA
XM1NS     1nm    inn    tail   vss  sg13_lv_nmos w=4.0u  l=0.13u m=8

* ----------------------------------------------------------------------------
* Folding sources, degenerated
* ----------------------------------------------------------------------------

XR2P      vdd    degp   vss  rppd w=6.0u l=3.0u b=0                    $ about 140 ohm
XR2N      vdd    degn   vss  rppd w=6.0u l=3.0u b=0  $ about 140 ohm
XM2PD     foldp  vbp    2pm    vdd  sg13_lv_pmos w=3.0u  l=0.13u m=48  $ 9 times XMB2
XM2PS     2pm    vbp    degp   vdd  sg13_lv_pmos w=3.0u  l=0.13u m=36
XM2ND     foldn  vbp    2nm    vdd  sg13_lv_pmos w=3.0u  l=0.13u m=48  $ 9 times XMB2, 90 uA
XM2NS     2nm    vbp    degn   vdd  sg13_lv_pmos w=3.0u  l=0.13u m=36

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

XM3PD     outp   vcp    3pm    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=48  $ TAT 48/36 of 2 um, 45 uA, the density of XMB4 less its stack
XM3PS     3pm    vcp    foldp  vdd  sg13_lv_pmos w=2.0u  l=0.13u m=36
XM3ND     outn   vcp    3nm    vdd  sg13_lv_pmos w=2.0u  l=0.13u m=48  $ TAT 48/36 of 2 um, 45 uA
XM3NS     3nm    vcp    foldn  vdd  sg13_lv_pmos w=2.0u  l=0.13u m=36
XM4PD     outp   vcn    4pm    vss  sg13_lv_nmos w=1.0u  l=0.13u m=32  $ TAT 32/16 of 1 um, 45 uA, the density of XMB6 less its stack
XM4PS     4pm    vcn    casp   vss  sg13_lv_nmos w=1.0u  l=0.13u m=16
XM4ND     outn   vcn    4nm    vss  sg13_lv_nmos w=1.0u  l=0.13u m=32  $ TAT 32/16 of 1 um, 45 uA
XM4NS     4nm    vcn    casn   vss  sg13_lv_nmos w=1.0u  l=0.13u m=16

* ----------------------------------------------------------------------------
* Output sinks, gates on the CMFB node
* ----------------------------------------------------------------------------

XM5PD     casp   cmg    5pm    vss  sg13_lv_nmos w=2.0u  l=0.13u m=30  $ 9 times XMB8
XM5PS     5pm    cmg    sinkp  vss  sg13_lv_nmos w=2.0u  l=0.13u m=15
XM5ND     casn   cmg    5nm    vss  sg13_lv_nmos w=2.0u  l=0.13u m=30  $ 9 times XMB8
XM5NS     5nm    cmg    sinkn  vss  sg13_lv_nmos w=2.0u  l=0.13u m=15
XR5P      sinkp  vss    vss  rppd w=2u l=2.0u b=0                      $ about 290 ohm
XR5N      sinkn  vss    vss  rppd w=2u l=2.0u b=0  $ about 290 ohm

* ----------------------------------------------------------------------------
* Output load for the hold state
* ----------------------------------------------------------------------------

* In the hold state the outputs see little more than the comparator, and the
* folding-node pole then sits near the unity-gain frequency. Four Cc on each
* output lower that frequency, so the phase margin holds at ff.
XCOP      outp   vss    cap_cmim w=3.1u l=3.1u m=4  $ 60 fF
XCON      outn   vss    cap_cmim w=3.1u l=3.1u m=4  $ 60 fF

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB, C1 = 10 C2
* ----------------------------------------------------------------------------

* C2 is charged to vcmo - vbr on p1 and shares charge with C1 on p2, so the
* common-mode loop closes in about 10.5 clocks for each factor e. The gate
* resistor lets the testbench open the common-mode loop at cmg.

XC1P      outp   cmfb   cap_cmim w=3.1u l=3.1u m=10                    $ C1, 10 Cc of 14.9 fF
XC1N      outn   cmfb   cap_cmim w=3.1u l=3.1u m=10
XC2P      c2tp   c2bp   cap_cmim w=3.1u l=3.1u                         $ C2, one Cc of 14.9 fF
XC2N      c2tn   c2bn   cap_cmim w=3.1u l=3.1u
XRG       cmfb   cmg    vss  rppd w=1u l=1u b=0                        $ about 330 ohm

XSAPN     c2tp   p1     vcmo   vss  sg13_lv_nmos w=0.5u  l=0.2u        $ transmission gates of near-minimum size (L 0.2 um), PMOS twice the NMOS width
XSAPP     c2tp   p1b    vcmo   vdd  sg13_lv_pmos w=1u    l=0.2u
XSBPN     c2bp   p1     vbr    vss  sg13_lv_nmos w=0.5u  l=0.2u
XSBPP     c2bp   p1b    vbr    vdd  sg13_lv_pmos w=1u    l=0.2u
XSCPN     c2tp   p2     outp   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSCPP     c2tp   p2b    outp   vdd  sg13_lv_pmos w=1u    l=0.2u
XSDPN     c2bp   p2     cmfb   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSDPP     c2bp   p2b    cmfb   vdd  sg13_lv_pmos w=1u    l=0.2u
XSANN     c2tn   p1     vcmo   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSANP     c2tn   p1b    vcmo   vdd  sg13_lv_pmos w=1u    l=0.2u
XSBNN     c2bn   p1     vbr    vss  sg13_lv_nmos w=0.5u  l=0.2u
XSBNP     c2bn   p1b    vbr    vdd  sg13_lv_pmos w=1u    l=0.2u
XSCNN     c2tn   p2     outn   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSCNP     c2tn   p2b    outn   vdd  sg13_lv_pmos w=1u    l=0.2u
XSDNN     c2bn   p2     cmfb   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSDNP     c2bn   p2b    cmfb   vdd  sg13_lv_pmos w=1u    l=0.2u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Half of what the drawn sd2_ota carries to vss and vdd on the same nets
* (42 fF on a folding node, 29 fF on an output), for a cell of about half
* its area.
XWFP      foldp  vss    cparasitic c=20f
XWFN      foldn  vss    cparasitic c=20f
XWOP      outp   vss    cparasitic c=15f
XWON      outn   vss    cparasitic c=15f

.ends sd2_ota2
