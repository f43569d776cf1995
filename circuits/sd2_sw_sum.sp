* ============================================================================
* sd2_sw_sum.sp  first-integrator summing-node switch, four slices
* ============================================================================

* Four repeated slices, because the kit draws one length shift per instance
* and 1% of each slice's channel charge then lands on Cs1 or Ci1 as offset.
* Fingers stay near 5 um; the sg13_lv_pmos model loses drive on wide fingers.

.subckt sd2_sw_sum a b en enb vdd vss
XMP1 a enb b vdd sg13_lv_pmos w=12u l=0.2u ng=3  $ 48 um in all: 222 ohm at 0.75 V, ss_cold
XMP2 a enb b vdd sg13_lv_pmos w=12u l=0.2u ng=3
XMP3 a enb b vdd sg13_lv_pmos w=12u l=0.2u ng=3
XMP4 a enb b vdd sg13_lv_pmos w=12u l=0.2u ng=3
XMN1 a en  b vss sg13_lv_nmos w=3u  l=0.2u ng=1  $ off at ss_cold; cancels part of the PMOS charge, about 25 fC net at tt
XMN2 a en  b vss sg13_lv_nmos w=3u  l=0.2u ng=1
XMN3 a en  b vss sg13_lv_nmos w=3u  l=0.2u ng=1
XMN4 a en  b vss sg13_lv_nmos w=3u  l=0.2u ng=1
.ends sd2_sw_sum
