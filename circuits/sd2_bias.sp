* ============================================================================
* sd2_bias.sp  constant-gm bias reference with start-up
* ============================================================================

.subckt sd2_bias iota1 iota2 vdd vss

* ----------------------------------------------------------------------------
* Beta-multiplier core
* ----------------------------------------------------------------------------

* reference diode
XM1D  vng   vng  vm1  vss  sg13_lv_nmos  w=1u    l=0.13u  m=2   $ TAT 2/1, unit of the K = 4 ratio
XM1S  vm1   vng  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  m=1

* degenerated side
XM2D  vpg   vng  vm2  vss  sg13_lv_nmos  w=1u    l=0.13u  m=8   $ TAT 8/4, four times M1
XM2S  vm2   vng  vr   vss  sg13_lv_nmos  w=1u    l=0.13u  m=4
XR1   vr    vss  vss       rppd          w=0.5u  l=17u    b=0   $ 8.8 kohm at tt, sets 10 uA and gm of M1 near 1/R

* mirror
XM3   vpg   vpg  vdd  vdd  sg13_lv_pmos  w=5u    l=1u     m=4   $ long L rather than a TAT because vpg follows vdd (a TAT mirror moved the current 20 % from 1.08 to 1.32 V at ss_cold)
XM4   vng   vpg  vdd  vdd  sg13_lv_pmos  w=5u    l=1u     m=4   $ same as M3

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

XM5   iota1 vpg  vdd  vdd  sg13_lv_pmos  w=5u    l=1u     m=4   $ 1:1 copy of the core, 10 uA
XM6   iota2 vpg  vdd  vdd  sg13_lv_pmos  w=5u    l=1u     m=2   $ half copy, 5 uA

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A weak pull-up keeps st high while the core is off, and M8 then ties the
* mirror gate to the diode to force current. Once vng rises, M7 pulls st low.
XMPU  st    vss  vdd  vdd  sg13_lv_pmos  w=0.3u  l=6u     m=1   $ long L limits the pull-up to under 2 uA
XM7D  st    vng  vs7  vss  sg13_lv_nmos  w=2u    l=0.13u  m=2   $ TAT 2/1, wins over the pull-up with margin at ss, 0 C
XM7S  vs7   vng  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  m=1
XM8D  vpg   st   vs8  vss  sg13_lv_nmos  w=1u    l=0.13u  m=2   $ TAT 2/1, off once st is low because vng is above st
XM8S  vs8   st   vng  vss  sg13_lv_nmos  w=1u    l=0.13u  m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XC1   vng   vss  cparasitic  c=5f
XC2   vpg   vss  cparasitic  c=10f

.ends sd2_bias
