* ============================================================================
* phase_loads.sp  estimated wire loads of the phase lines
* ============================================================================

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
