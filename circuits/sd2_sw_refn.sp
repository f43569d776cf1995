* ============================================================================
* sd2_sw_refn.sp  DAC switch to refn
* ============================================================================

.subckt sd2_sw_refn a b en vss
XMN a en b vss sg13_lv_nmos w=22u l=0.3u ng=4 $ 100 ohm at 0.3 V, ss_cold; L 0.3 um has lower Vt than 0.13 um, so the resistance moves less with vdd
.ends sd2_sw_refn
