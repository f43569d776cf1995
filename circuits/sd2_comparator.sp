* ============================================================================
* sd2_comparator.sp  track-and-latch comparator with SR latch
* ============================================================================

* Device names follow the track-and-latch of the reference thesis (section
* 5.3). The inner nodes da and db are precharged as well, so no charge from
* the previous decision is left to bias the next one.

.subckt sd2_comparator inp inn lat q qb vdd vss

* ----------------------------------------------------------------------------
* Latch stage
* ----------------------------------------------------------------------------

* tail and input pair
XM5   tail  lat  vss   vss  sg13_lv_nmos  w=2u    l=0.13u  m=2   $ switch, on while lat is high, sets the regeneration current
XM1   da    inp  tail  vss  sg13_lv_nmos  w=2u    l=0.2u   m=2   $ 0.8 um2 each, about 4 mV sigma(Vt) from Avt, L of 0.2 um for matching
XM2   db    inn  tail  vss  sg13_lv_nmos  w=2u    l=0.2u   m=2

* cross-coupled inverters
XM8   xa    xb   da    vss  sg13_lv_nmos  w=1u    l=0.13u  m=2
XM9   xb    xa   db    vss  sg13_lv_nmos  w=1u    l=0.13u  m=2
XM3   xa    xb   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  m=2
XM4   xb    xa   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  m=2

* precharge
XM6   xa    lat  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  m=1
XM7   xb    lat  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  m=1
XM10  da    lat  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  m=1   $ inner precharge, removes decision memory
XM11  db    lat  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  m=1

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* The inverters isolate xa and xb from the SR latch. Driven directly, the
* input capacitance of each latch gate depended on the stored q, which gave
* hysteresis on 1 mV inputs. Both inverters start every decision low.
XI1   ya    xa   vdd   vss  sg13g2_inv_1
XI2   yb    xb   vdd   vss  sg13g2_inv_1
XS1   q     yb   qb    vdd  vss  sg13g2_nor2_1
XS2   qb    ya   q     vdd  vss  sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XC1   xa    vss  cparasitic  c=2f
XC2   xb    vss  cparasitic  c=2f
XC3   ya    vss  cparasitic  c=2f
XC4   yb    vss  cparasitic  c=2f

.ends sd2_comparator
