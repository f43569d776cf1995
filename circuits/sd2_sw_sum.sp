* ============================================================================
* sd2_sw_sum.sp  summing-node switch, mainly PMOS
* ============================================================================

* Fingers are kept at 5 um. The sg13_lv_pmos model loses most of its drive
* above about 15 um per finger, so wide devices are split with ng.

.subckt sd2_sw_sum a b en enb vdd vss
XMP a enb b vdd sg13_lv_pmos w=480u l=0.2u ng=96 $ 22 ohm at 0.75 V, ss_cold: S3 plus S4 125 ohm, S3 at least 3 times the S4 strength
XMN a en  b vss sg13_lv_nmos w=240u l=0.2u ng=48 $ off at 1.08 V; tracks vdd like the refn switch, so the strength ratio holds at 1.32 V
.ends sd2_sw_sum
