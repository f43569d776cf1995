* ============================================================================
* sd2_sw_sig.sp  transmission gate for signal nodes
* ============================================================================

* Fingers are kept at 5 um. The sg13_lv_pmos model loses most of its drive
* above about 15 um per finger, so wide devices are split with ng.

.subckt sd2_sw_sig a b en enb vdd vss
XMN a en  b vss sg13_lv_nmos w=10u l=0.3u ng=2 $ L 0.3 um: lower Vt with body effect, covers 0.3 to 0.65 V at ss_cold
XMP a enb b vdd sg13_lv_pmos w=20u l=0.2u ng=4 $ about 1.1 kohm worst near 0.6 V at ss_cold, Cs1 time constant 0.35 ns
.ends sd2_sw_sig
