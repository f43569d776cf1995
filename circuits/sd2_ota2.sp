* ============================================================================
* sd2_ota2.sp  unsliced half-current OTA for the second integrator
* ============================================================================

* Same circuit as sd2_ota, scaled to 5 uA of ibias, with one TAT for each
* device in place of the slices. Offset and noise of OTA2 are divided by the
* gain of the first integrator, so the input pair and the folding sources are
* cut down further to keep capacitance off the folding nodes. That
* capacitance sets the phase margin in the hold state.

.subckt sd2_ota2 inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss

* ----------------------------------------------------------------------------
* Bias network, all from the ibias current
* ----------------------------------------------------------------------------

* reference diode and mirrors
XMBD      ibias  ibias  bm     vss  sg13_lv_nmos w=1.0u  l=0.13u m=2   $ TAT 2/1, (W/L)eq 5.1, 5 uA, unit of every NMOS mirror
XMBS      bm     ibias  vss    vss  sg13_lv_nmos w=1.0u  l=0.13u m=1
XMTD      tail   ibias  tm     vss  sg13_lv_nmos w=1.0u  l=0.13u m=36  $ TAT 36/18, (W/L)eq 92, 80 uA
XMTS      tm     ibias  vss    vss  sg13_lv_nmos w=1.0u  l=0.13u m=18
XMB1D     vbp    ibias  b1m    vss  sg13_lv_nmos w=1.0u  l=0.13u m=2   $ TAT 2/1, (W/L)eq 5.1, 5 uA into the folding replica
XMB1S     b1m    ibias  vss    vss  sg13_lv_nmos w=1.0u  l=0.13u m=1
XMB3D     vcp    ibias  b3m    vss  sg13_lv_nmos w=2.0u  l=0.13u m=2   $ TAT 2/1, (W/L)eq 10.3, 10 uA into the PMOS cascode bias
XMB3S     b3m    ibias  vss    vss  sg13_lv_nmos w=2.0u  l=0.13u m=1

* folding replica, 1/18 of a folding source with its resistor
XRB       vdd    vbpr   vss  rppd w=0.5u l=19.4u b=0                   $ 18 times XR2P, about 10.1 kohm
XMB2D     vbp    vbp    b2m    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=2   $ TAT 2/1, (W/L)eq 7.7, 5 uA
XMB2S     b2m    vbp    vbpr   vdd  sg13_lv_pmos w=1.5u  l=0.13u m=1

* PMOS cascode bias
* The two cascode bias diodes keep the size and the 10 uA of sd2_ota. At half
* width the narrow-channel effect moved vcp and vcn by about 0.1 V.
XMB4D     vcp    vcp    b4m    vdd  sg13_lv_pmos w=0.25u l=0.13u m=2   $ TAT 2/1, (W/L)eq 1.3, 10 uA, leaves about 0.3 V on the folding source
XMB4S     b4m    vcp    vdd    vdd  sg13_lv_pmos w=0.25u l=0.13u m=1

* NMOS cascode bias
XMB5D     vcn    vbp    b5m    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=2   $ TAT 2/1, (W/L)eq 7.7, 10 uA from the folding replica gate
XMB5S     b5m    vbp    vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=1
XMB6D     vcn    vcn    b6m    vss  sg13_lv_nmos w=0.3u  l=0.13u m=2   $ TAT 2/1, (W/L)eq 1.5, 10 uA, sets the sink Vds with XRN
XMB6S     b6m    vcn    vcnr   vss  sg13_lv_nmos w=0.3u  l=0.13u m=1
XRN       vcnr   vss    vss  rppd w=0.5u l=17u b=0                     $ about 8.8 kohm, the I R drop tracks the constant-gm bias

* CMFB reference, 1/10 of a sink with its resistor
XMB7D     vbr    vbp    b7m    vdd  sg13_lv_pmos w=0.75u l=0.13u m=2   $ TAT 2/1, (W/L)eq 3.8, 5 uA
XMB7S     b7m    vbp    vdd    vdd  sg13_lv_pmos w=0.75u l=0.13u m=1
XMB8D     vbr    vbr    b8m    vss  sg13_lv_nmos w=0.5u  l=0.13u m=4   $ TAT 4/1, (W/L)eq 3.1, 5 uA
XMB8S     b8m    vbr    vbrr   vss  sg13_lv_nmos w=0.5u  l=0.13u m=1
XRR       vbrr   vss    vss  rppd w=0.5u l=11.1u b=0                   $ 10 times XR5P, about 5.9 kohm

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* inp drives the folding node of outn, so outp rises with inp
XM1PD     foldn  inp    1pm    vss  sg13_lv_nmos w=2.0u  l=0.13u m=12  $ TAT 12/4, (W/L)eq 46, 40 uA, a quarter of the OTA1 pair
XM1PS     1pm    inp    tail   vss  sg13_lv_nmos w=2.0u  l=0.13u m=4
XM1ND     foldp  inn    1nm    vss  sg13_lv_nmos w=2.0u  l=0.13u m=12  $ TAT 12/4, (W/L)eq 46, 40 uA
XM1NS     1nm    inn    tail   vss  sg13_lv_nmos w=2.0u  l=0.13u m=4

* ----------------------------------------------------------------------------
* Folding sources, degenerated
* ----------------------------------------------------------------------------

XR2P      vdd    degp   vss  rppd w=1.5u l=3.0u b=0                    $ about 560 ohm, divides the source gm by 1.7
XR2N      vdd    degn   vss  rppd w=1.5u l=3.0u b=0
XM2PD     foldp  vbp    2pm    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=36  $ TAT 36/18, (W/L)eq 138, 90 uA, 18 times XMB2
XM2PS     2pm    vbp    degp   vdd  sg13_lv_pmos w=1.5u  l=0.13u m=18
XM2ND     foldn  vbp    2nm    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=36  $ TAT 36/18, (W/L)eq 138, 90 uA
XM2NS     2nm    vbp    degn   vdd  sg13_lv_pmos w=1.5u  l=0.13u m=18

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

XM3PD     outp   vcp    3pm    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=48  $ TAT 48/24, (W/L)eq 185, 50 uA, weak inversion for headroom
XM3PS     3pm    vcp    foldp  vdd  sg13_lv_pmos w=1.5u  l=0.13u m=24
XM3ND     outn   vcp    3nm    vdd  sg13_lv_pmos w=1.5u  l=0.13u m=48  $ TAT 48/24, (W/L)eq 185, 50 uA
XM3NS     3nm    vcp    foldn  vdd  sg13_lv_pmos w=1.5u  l=0.13u m=24
XM4PD     outp   vcn    4pm    vss  sg13_lv_nmos w=1.0u  l=0.13u m=32  $ TAT 32/16, (W/L)eq 82, 50 uA
XM4PS     4pm    vcn    casp   vss  sg13_lv_nmos w=1.0u  l=0.13u m=16
XM4ND     outn   vcn    4nm    vss  sg13_lv_nmos w=1.0u  l=0.13u m=32  $ TAT 32/16, (W/L)eq 82, 50 uA
XM4NS     4nm    vcn    casn   vss  sg13_lv_nmos w=1.0u  l=0.13u m=16

* ----------------------------------------------------------------------------
* Output sinks, gates on the CMFB node
* ----------------------------------------------------------------------------

XM5PD     casp   cmg    5pm    vss  sg13_lv_nmos w=0.5u  l=0.13u m=40  $ TAT 40/10, (W/L)eq 31, 50 uA
XM5PS     5pm    cmg    sinkp  vss  sg13_lv_nmos w=0.5u  l=0.13u m=10
XM5ND     casn   cmg    5nm    vss  sg13_lv_nmos w=0.5u  l=0.13u m=40  $ TAT 40/10, (W/L)eq 31, 50 uA
XM5NS     5nm    cmg    sinkn  vss  sg13_lv_nmos w=0.5u  l=0.13u m=10
XR5P      sinkp  vss    vss  rppd w=1u l=2.0u b=0                      $ about 580 ohm
XR5N      sinkn  vss    vss  rppd w=1u l=2.0u b=0

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB, C1 = 10 C2
* ----------------------------------------------------------------------------

* C2 is charged to vcm - vbr on p1 and shares charge with C1 on p2. The
* gate resistor lets the testbench open the common-mode loop at cmg.

XC1P      outp   cmfb   cap_cmim w=3.1u l=3.1u m=10                    $ C1, 10 Cc of 14.9 fF
XC1N      outn   cmfb   cap_cmim w=3.1u l=3.1u m=10
XC2P      c2tp   c2bp   cap_cmim w=3.1u l=3.1u                         $ C2, one Cc
XC2N      c2tn   c2bn   cap_cmim w=3.1u l=3.1u
XRG       cmfb   cmg    vss  rppd w=1u l=1u b=0                        $ about 330 ohm, pole near 2 GHz

XSAPN     c2tp   p1     vcm    vss  sg13_lv_nmos w=0.5u  l=0.2u        $ switches load only 15 fF, L 0.2 um
XSAPP     c2tp   p1b    vcm    vdd  sg13_lv_pmos w=1u    l=0.2u
XSBPN     c2bp   p1     vbr    vss  sg13_lv_nmos w=0.5u  l=0.2u
XSBPP     c2bp   p1b    vbr    vdd  sg13_lv_pmos w=1u    l=0.2u
XSCPN     c2tp   p2     outp   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSCPP     c2tp   p2b    outp   vdd  sg13_lv_pmos w=1u    l=0.2u
XSDPN     c2bp   p2     cmfb   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSDPP     c2bp   p2b    cmfb   vdd  sg13_lv_pmos w=1u    l=0.2u
XSANN     c2tn   p1     vcm    vss  sg13_lv_nmos w=0.5u  l=0.2u
XSANP     c2tn   p1b    vcm    vdd  sg13_lv_pmos w=1u    l=0.2u
XSBNN     c2bn   p1     vbr    vss  sg13_lv_nmos w=0.5u  l=0.2u
XSBNP     c2bn   p1b    vbr    vdd  sg13_lv_pmos w=1u    l=0.2u
XSCNN     c2tn   p2     outn   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSCNP     c2tn   p2b    outn   vdd  sg13_lv_pmos w=1u    l=0.2u
XSDNN     c2bn   p2     cmfb   vss  sg13_lv_nmos w=0.5u  l=0.2u
XSDNP     c2bn   p2b    cmfb   vdd  sg13_lv_pmos w=1u    l=0.2u

.ends sd2_ota2
