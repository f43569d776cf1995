* ============================================================================
* sd2_int1.sp  first integrator, bottom-plate sampled, with OTA1
* ============================================================================

.subckt sd2_int1 vinp vinn refp refn vcmi x1p x1n iota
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
* Ci1, 48 Cu per side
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
XCI1P_25 sp x1p cap_cmim w=7u l=7u
XCI1P_26 sp x1p cap_cmim w=7u l=7u
XCI1P_27 sp x1p cap_cmim w=7u l=7u
XCI1P_28 sp x1p cap_cmim w=7u l=7u
XCI1P_29 sp x1p cap_cmim w=7u l=7u
XCI1P_30 sp x1p cap_cmim w=7u l=7u
XCI1P_31 sp x1p cap_cmim w=7u l=7u
XCI1P_32 sp x1p cap_cmim w=7u l=7u
XCI1P_33 sp x1p cap_cmim w=7u l=7u
XCI1P_34 sp x1p cap_cmim w=7u l=7u
XCI1P_35 sp x1p cap_cmim w=7u l=7u
XCI1P_36 sp x1p cap_cmim w=7u l=7u
XCI1P_37 sp x1p cap_cmim w=7u l=7u
XCI1P_38 sp x1p cap_cmim w=7u l=7u
XCI1P_39 sp x1p cap_cmim w=7u l=7u
XCI1P_40 sp x1p cap_cmim w=7u l=7u
XCI1P_41 sp x1p cap_cmim w=7u l=7u
XCI1P_42 sp x1p cap_cmim w=7u l=7u
XCI1P_43 sp x1p cap_cmim w=7u l=7u
XCI1P_44 sp x1p cap_cmim w=7u l=7u
XCI1P_45 sp x1p cap_cmim w=7u l=7u
XCI1P_46 sp x1p cap_cmim w=7u l=7u
XCI1P_47 sp x1p cap_cmim w=7u l=7u
XCI1P_48 sp x1p cap_cmim w=7u l=7u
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
XCI1N_25 sn x1n cap_cmim w=7u l=7u
XCI1N_26 sn x1n cap_cmim w=7u l=7u
XCI1N_27 sn x1n cap_cmim w=7u l=7u
XCI1N_28 sn x1n cap_cmim w=7u l=7u
XCI1N_29 sn x1n cap_cmim w=7u l=7u
XCI1N_30 sn x1n cap_cmim w=7u l=7u
XCI1N_31 sn x1n cap_cmim w=7u l=7u
XCI1N_32 sn x1n cap_cmim w=7u l=7u
XCI1N_33 sn x1n cap_cmim w=7u l=7u
XCI1N_34 sn x1n cap_cmim w=7u l=7u
XCI1N_35 sn x1n cap_cmim w=7u l=7u
XCI1N_36 sn x1n cap_cmim w=7u l=7u
XCI1N_37 sn x1n cap_cmim w=7u l=7u
XCI1N_38 sn x1n cap_cmim w=7u l=7u
XCI1N_39 sn x1n cap_cmim w=7u l=7u
XCI1N_40 sn x1n cap_cmim w=7u l=7u
XCI1N_41 sn x1n cap_cmim w=7u l=7u
XCI1N_42 sn x1n cap_cmim w=7u l=7u
XCI1N_43 sn x1n cap_cmim w=7u l=7u
XCI1N_44 sn x1n cap_cmim w=7u l=7u
XCI1N_45 sn x1n cap_cmim w=7u l=7u
XCI1N_46 sn x1n cap_cmim w=7u l=7u
XCI1N_47 sn x1n cap_cmim w=7u l=7u
XCI1N_48 sn x1n cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* OTA1
* ----------------------------------------------------------------------------

XOTA sn sp x1p x1n iota phi1d phi1db phi2 phi2b vdd vss sd2_ota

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
