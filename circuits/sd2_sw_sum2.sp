* ============================================================================
* sd2_sw_sum2.sp  second-integrator summing-node switch
* ============================================================================

* Same size as sd2_sw_sum in one instance each. Its charge-injection offset
* is divided by the first integrator's gain.

.subckt sd2_sw_sum2 a b en enb vdd vss
XMP a enb b vdd sg13_lv_pmos w=48u l=0.2u ng=12  $ 222 ohm at 0.75 V, ss_cold
XMN a en  b vss sg13_lv_nmos w=12u l=0.2u ng=4   $ helps at 1.32 V only
.ends sd2_sw_sum2
