* ============================================================================
* sd2_int2.sp  second integrator with its own DAC capacitor
* ============================================================================

.subckt sd2_int2 x1p x1n refp refn vcm vcmi x2p x2n iota
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Cs2 path, to vcm on phi2 and never to a reference
* ----------------------------------------------------------------------------

XS1P x1p bp phi1d phi1db vdd vss sd2_sw_sig
XS1N x1n bn phi1d phi1db vdd vss sd2_sw_sig
XS5P bp vcm phi2d phi2db vdd vss sd2_sw_sig
XS5N bn vcm phi2d phi2db vdd vss sd2_sw_sig

* ----------------------------------------------------------------------------
* Cd2 path, the second DAC
* ----------------------------------------------------------------------------

XS6P dacp vcm phi1d phi1db vdd vss sd2_sw_sig
XS6N dacn vcm phi1d phi1db vdd vss sd2_sw_sig
XS4PP dacp refp dpb vdd sd2_sw_refp
XS4PN dacp refn dn vss sd2_sw_refn
XS4NN dacn refn dp vss sd2_sw_refn
XS4NP dacn refp dnb vdd sd2_sw_refp

* ----------------------------------------------------------------------------
* Shared summing-side switches
* ----------------------------------------------------------------------------

XS2P tp vcmi phi1e phi1eb vdd vss sd2_sw_sum2
XS2N tn vcmi phi1e phi1eb vdd vss sd2_sw_sum2
XS3P tp sp phi2 phi2b vdd vss sd2_sw_sum2
XS3N tn sn phi2 phi2b vdd vss sd2_sw_sum2

* ----------------------------------------------------------------------------
* Cs2 6 Cu, Cd2 1 Cu, Ci2 24 Cu per side
* ----------------------------------------------------------------------------

XCS2P_1 tp bp cap_cmim w=7u l=7u  $ a2 = 6/24
XCS2P_2 tp bp cap_cmim w=7u l=7u
XCS2P_3 tp bp cap_cmim w=7u l=7u
XCS2P_4 tp bp cap_cmim w=7u l=7u
XCS2P_5 tp bp cap_cmim w=7u l=7u
XCS2P_6 tp bp cap_cmim w=7u l=7u
XCS2N_1 tn bn cap_cmim w=7u l=7u  $ a2 = 6/24
XCS2N_2 tn bn cap_cmim w=7u l=7u
XCS2N_3 tn bn cap_cmim w=7u l=7u
XCS2N_4 tn bn cap_cmim w=7u l=7u
XCS2N_5 tn bn cap_cmim w=7u l=7u
XCS2N_6 tn bn cap_cmim w=7u l=7u
XCD2P_1 tp dacp cap_cmim w=7u l=7u  $ b2 = 1/24
XCD2N_1 tn dacn cap_cmim w=7u l=7u  $ b2 = 1/24
XCI2P_1 sp x2p cap_cmim w=7u l=7u  $ top plate on the summing node
XCI2P_2 sp x2p cap_cmim w=7u l=7u
XCI2P_3 sp x2p cap_cmim w=7u l=7u
XCI2P_4 sp x2p cap_cmim w=7u l=7u
XCI2P_5 sp x2p cap_cmim w=7u l=7u
XCI2P_6 sp x2p cap_cmim w=7u l=7u
XCI2P_7 sp x2p cap_cmim w=7u l=7u
XCI2P_8 sp x2p cap_cmim w=7u l=7u
XCI2P_9 sp x2p cap_cmim w=7u l=7u
XCI2P_10 sp x2p cap_cmim w=7u l=7u
XCI2P_11 sp x2p cap_cmim w=7u l=7u
XCI2P_12 sp x2p cap_cmim w=7u l=7u
XCI2P_13 sp x2p cap_cmim w=7u l=7u
XCI2P_14 sp x2p cap_cmim w=7u l=7u
XCI2P_15 sp x2p cap_cmim w=7u l=7u
XCI2P_16 sp x2p cap_cmim w=7u l=7u
XCI2P_17 sp x2p cap_cmim w=7u l=7u
XCI2P_18 sp x2p cap_cmim w=7u l=7u
XCI2P_19 sp x2p cap_cmim w=7u l=7u
XCI2P_20 sp x2p cap_cmim w=7u l=7u
XCI2P_21 sp x2p cap_cmim w=7u l=7u
XCI2P_22 sp x2p cap_cmim w=7u l=7u
XCI2P_23 sp x2p cap_cmim w=7u l=7u
XCI2P_24 sp x2p cap_cmim w=7u l=7u
XCI2N_1 sn x2n cap_cmim w=7u l=7u  $ top plate on the summing node
XCI2N_2 sn x2n cap_cmim w=7u l=7u
XCI2N_3 sn x2n cap_cmim w=7u l=7u
XCI2N_4 sn x2n cap_cmim w=7u l=7u
XCI2N_5 sn x2n cap_cmim w=7u l=7u
XCI2N_6 sn x2n cap_cmim w=7u l=7u
XCI2N_7 sn x2n cap_cmim w=7u l=7u
XCI2N_8 sn x2n cap_cmim w=7u l=7u
XCI2N_9 sn x2n cap_cmim w=7u l=7u
XCI2N_10 sn x2n cap_cmim w=7u l=7u
XCI2N_11 sn x2n cap_cmim w=7u l=7u
XCI2N_12 sn x2n cap_cmim w=7u l=7u
XCI2N_13 sn x2n cap_cmim w=7u l=7u
XCI2N_14 sn x2n cap_cmim w=7u l=7u
XCI2N_15 sn x2n cap_cmim w=7u l=7u
XCI2N_16 sn x2n cap_cmim w=7u l=7u
XCI2N_17 sn x2n cap_cmim w=7u l=7u
XCI2N_18 sn x2n cap_cmim w=7u l=7u
XCI2N_19 sn x2n cap_cmim w=7u l=7u
XCI2N_20 sn x2n cap_cmim w=7u l=7u
XCI2N_21 sn x2n cap_cmim w=7u l=7u
XCI2N_22 sn x2n cap_cmim w=7u l=7u
XCI2N_23 sn x2n cap_cmim w=7u l=7u
XCI2N_24 sn x2n cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* OTA2, half current
* ----------------------------------------------------------------------------

XOTA sn sp x2p x2n iota phi1d phi1db phi2 phi2b vdd vss sd2_ota2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XWSP sp vss cparasitic c=10f
XWSN sn vss cparasitic c=10f
XWTP tp vss cparasitic c=8f
XWTN tn vss cparasitic c=8f
XWBP bp vss cparasitic c=8f
XWBN bn vss cparasitic c=8f
XWDP dacp vss cparasitic c=5f
XWDN dacn vss cparasitic c=5f
XWXP x2p vss cparasitic c=20f
XWXN x2n vss cparasitic c=20f

.ends sd2_int2
