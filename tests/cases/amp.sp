* ============================================================================
* amp.sp  small amplifier for the tests of the merged extraction
* ============================================================================

.subckt amp inp outp vdd vss
XMN   outp  inp   tail  vss  sg13_lv_nmos w=2.0u l=0.13u m=2  $ two units
XMT   tail  bias  vss   vss  sg13_lv_nmos w=1.0u l=0.13u
XMB   bias  bias  vss   vss  sg13_lv_nmos w=1.0u l=0.13u
XR    vdd   outp  vss   rppd w=1u l=3.0u b=0
XC    outp  vss   cap_cmim w=3.1u l=3.1u
.ends amp
