* ============================================================================
* diff.sp  differential pair for the tests of the symmetry table
* ============================================================================

.subckt diff inp inn outp outn vdd vss
XM1P  outp  inp   tail  vss  sg13_lv_nmos w=2.0u l=0.13u
XM1N  outn  inn   tail  vss  sg13_lv_nmos w=2.0u l=0.13u
XMT   tail  vdd   vss   vss  sg13_lv_nmos w=2.0u l=0.13u
XRP   vdd   outp  vss   rppd w=1u l=3.0u b=0
XRN   vdd   outn  vss   rppd w=1u l=3.0u b=0
.ends diff
