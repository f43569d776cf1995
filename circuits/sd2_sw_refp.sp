* ============================================================================
* sd2_sw_refp.sp  DAC switch to refp
* ============================================================================

.subckt sd2_sw_refp a b enb vdd
XMP a enb b vdd sg13_lv_pmos w=5u l=0.13u ng=1  $ 816 ohm at 0.9 V, ss_cold; Vsg is fixed, so it tracks S3 over vdd
.ends sd2_sw_refp
