* ============================================================================
* sd2_modulator.sp  second-order one-bit modulator, top level
* ============================================================================

.include sd2_int1.sp
.include sd2_int2.sp

.subckt sd2_modulator vinp vinn refp refn vcm vcmi clk rst_n bs vdd vss

* ----------------------------------------------------------------------------
* Bias and phases
* ----------------------------------------------------------------------------

XBIAS iota1 iota2 vdd vss sd2_bias
XCLK clk rst_n q phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb bs vdd vss sd2_clkgen

* ----------------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------------

XINT1 vinp vinn refp refn vcmi x1p x1n iota1
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss sd2_int1
XINT2 x1p x1n refp refn vcm vcmi x2p x2n iota2
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss sd2_int2

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------

XCMP x2p x2n phi1e q qb vdd vss sd2_comparator

* ----------------------------------------------------------------------------
* Phase-line wire loads
* ----------------------------------------------------------------------------

XWP1E phi1e vss cparasitic c=20f
XWP1EB phi1eb vss cparasitic c=20f
XWP1D phi1d vss cparasitic c=30f
XWP1DB phi1db vss cparasitic c=30f
XWP2 phi2 vss cparasitic c=20f
XWP2B phi2b vss cparasitic c=20f
XWP2D phi2d vss cparasitic c=10f
XWP2DB phi2db vss cparasitic c=10f
XWDP dp vss cparasitic c=10f
XWDPB dpb vss cparasitic c=10f
XWDN dn vss cparasitic c=10f
XWDNB dnb vss cparasitic c=10f
XWQ q vss cparasitic c=5f

.ends sd2_modulator
