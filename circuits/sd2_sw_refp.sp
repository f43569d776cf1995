* ============================================================================
* sd2_sw_refp.sp  DAC switch to refp
* ============================================================================

.subckt sd2_sw_refp a b enb vdd
XMP a enb b vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ 103 ohm at 0.9 V, ss_cold, matched to the refn switch; at least 3 times weaker than S3
.ends sd2_sw_refp
