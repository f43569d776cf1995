* ============================================================================
* sd2_int1.sp  first integrator, bottom-plate sampled, with OTA1
* ============================================================================

.subckt sd2_int1 vinp vinn refp refn vcm vcmi x1p x1n iota
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Sampling switches
* ----------------------------------------------------------------------------

XS1P vinp bp phi1d phi1db vdd vss sd2_sw_sig
XS1N vinn bn phi1d phi1db vdd vss sd2_sw_sig
XS2P tp vcmi phi1e phi1eb vdd vss sd2_sw_sum
XS2N tn vcmi phi1e phi1eb vdd vss sd2_sw_sum

* ----------------------------------------------------------------------------
* DAC, q = 1 feeds back +vref
* ----------------------------------------------------------------------------

XS4PP bp refp dpb vdd sd2_sw_refp
XS4PN bp refn dn vss sd2_sw_refn
XS4NN bn refn dp vss sd2_sw_refn
XS4NP bn refp dnb vdd sd2_sw_refp

* ----------------------------------------------------------------------------
* Integration switches
* ----------------------------------------------------------------------------

XS3P tp sp phi2 phi2b vdd vss sd2_sw_sum
XS3N tn sn phi2 phi2b vdd vss sd2_sw_sum

* ----------------------------------------------------------------------------
* Cs1, 4 Cu per side
* ----------------------------------------------------------------------------

XCS1P_1 tp bp cap_cmim w=7u l=7u  $ bottom plate on the driven side
XCS1P_2 tp bp cap_cmim w=7u l=7u
XCS1P_3 tp bp cap_cmim w=7u l=7u
XCS1P_4 tp bp cap_cmim w=7u l=7u
XCS1N_1 tn bn cap_cmim w=7u l=7u  $ bottom plate on the driven side
XCS1N_2 tn bn cap_cmim w=7u l=7u
XCS1N_3 tn bn cap_cmim w=7u l=7u
XCS1N_4 tn bn cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* Ci1, 24 Cu per side
* ----------------------------------------------------------------------------

XCI1P_1 sp x1p cap_cmim w=7u l=7u  $ top plate on the summing node
XCI1P_2 sp x1p cap_cmim w=7u l=7u
XCI1P_3 sp x1p cap_cmim w=7u l=7u
XCI1P_4 sp x1p cap_cmim w=7u l=7u
XCI1P_5 sp x1p cap_cmim w=7u l=7u
XCI1P_6 sp x1p cap_cmim w=7u l=7u
XCI1P_7 sp x1p cap_cmim w=7u l=7u
XCI1P_8 sp x1p cap_cmim w=7u l=7u
XCI1P_9 sp x1p cap_cmim w=7u l=7u
XCI1P_10 sp x1p cap_cmim w=7u l=7u
XCI1P_11 sp x1p cap_cmim w=7u l=7u
XCI1P_12 sp x1p cap_cmim w=7u l=7u
XCI1P_13 sp x1p cap_cmim w=7u l=7u
XCI1P_14 sp x1p cap_cmim w=7u l=7u
XCI1P_15 sp x1p cap_cmim w=7u l=7u
XCI1P_16 sp x1p cap_cmim w=7u l=7u
XCI1P_17 sp x1p cap_cmim w=7u l=7u
XCI1P_18 sp x1p cap_cmim w=7u l=7u
XCI1P_19 sp x1p cap_cmim w=7u l=7u
XCI1P_20 sp x1p cap_cmim w=7u l=7u
XCI1P_21 sp x1p cap_cmim w=7u l=7u
XCI1P_22 sp x1p cap_cmim w=7u l=7u
XCI1P_23 sp x1p cap_cmim w=7u l=7u
XCI1P_24 sp x1p cap_cmim w=7u l=7u
XCI1N_1 sn x1n cap_cmim w=7u l=7u  $ top plate on the summing node
XCI1N_2 sn x1n cap_cmim w=7u l=7u
XCI1N_3 sn x1n cap_cmim w=7u l=7u
XCI1N_4 sn x1n cap_cmim w=7u l=7u
XCI1N_5 sn x1n cap_cmim w=7u l=7u
XCI1N_6 sn x1n cap_cmim w=7u l=7u
XCI1N_7 sn x1n cap_cmim w=7u l=7u
XCI1N_8 sn x1n cap_cmim w=7u l=7u
XCI1N_9 sn x1n cap_cmim w=7u l=7u
XCI1N_10 sn x1n cap_cmim w=7u l=7u
XCI1N_11 sn x1n cap_cmim w=7u l=7u
XCI1N_12 sn x1n cap_cmim w=7u l=7u
XCI1N_13 sn x1n cap_cmim w=7u l=7u
XCI1N_14 sn x1n cap_cmim w=7u l=7u
XCI1N_15 sn x1n cap_cmim w=7u l=7u
XCI1N_16 sn x1n cap_cmim w=7u l=7u
XCI1N_17 sn x1n cap_cmim w=7u l=7u
XCI1N_18 sn x1n cap_cmim w=7u l=7u
XCI1N_19 sn x1n cap_cmim w=7u l=7u
XCI1N_20 sn x1n cap_cmim w=7u l=7u
XCI1N_21 sn x1n cap_cmim w=7u l=7u
XCI1N_22 sn x1n cap_cmim w=7u l=7u
XCI1N_23 sn x1n cap_cmim w=7u l=7u
XCI1N_24 sn x1n cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* OTA1
* ----------------------------------------------------------------------------

XOTA sn sp x1p x1n vcm iota phi1d phi1db phi2 phi2b vdd vss sd2_ota

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Routing between the cells. The OTA is drawn, and its own wiring comes with
* its extracted netlist.
XWSP sp vss cparasitic c=10f
XWSN sn vss cparasitic c=10f
XWTP tp vss cparasitic c=5f
XWTN tn vss cparasitic c=5f
XWBP bp vss cparasitic c=8f
XWBN bn vss cparasitic c=8f
XWXP x1p vss cparasitic c=20f
XWXN x1n vss cparasitic c=20f

.ends sd2_int1
