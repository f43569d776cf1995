* ============================================================================
* amp.hier.spice  amp as Magic's ext2spice writes it with hierarchy on
* ============================================================================

.subckt mn2 D S G sub
X0 S G D sub sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
C0 G D 0.1f
C1 S D 0.5f
C2 D sub 0.2f
.ends

.subckt mn1 D S G sub
X0 S G D sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
C0 S D 0.25f
.ends

.subckt rr R1 R2 sub a_n100_n300#
X0 R1 R2 sub rppd l=3u w=1u
C0 a_n100_n300# sub 0.4f
C1 R1 R2 0.02f
.ends

.subckt cc C1 C2 sub
X0 C1 C2 cap_cmim l=3.1u w=3.1u
C0 C1 sub 0.3f
.ends

.subckt amp inp outp
+ vdd vss
XXMN__0 outp XMT__0/D inp vss mn2
XXMN__1 XMT__0/D outp inp vss mn2
XXMT__0 XMT__0/D vss bias vss mn1
XXMB__0 bias vss bias vss mn1
XXR__0 vdd outp vss XR__0/a_n100_n300# rr
XXC__0 outp vss vss cc
XDUMMY__0 vss vss DUMMY__0/G vss mn1
C0 outp inp 1.0f
C1 XMT__0/D vss 2.0f
C2 XR__0/a_n100_n300# outp 0.6f
C3 DUMMY__0/G vss 0.05f $ **FLOATING
C4 bias vss 0.8f
C5 outp vdd -0.01f
.ends
