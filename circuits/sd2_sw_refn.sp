* ============================================================================
* sd2_sw_refn.sp  DAC switch to refn
* ============================================================================

.subckt sd2_sw_refn a b en vss
XMN a en b vss sg13_lv_nmos w=7u l=1u ng=2  $ 830 ohm at 0.3 V, ss_cold; long L halves the drop from ss_cold to tt, so S3 stays 3 times stronger
.ends sd2_sw_refn
