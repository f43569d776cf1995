* ============================================================================
* diff.hier.spice  diff as Magic writes it, inputs matched, outputs not
* ============================================================================

.subckt mn2 D S G sub
X0 S G D sub sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
.ends

.subckt rr R1 R2 sub
X0 R1 R2 sub rppd l=3u w=1u
.ends

.subckt diff inp inn outp outn vdd vss
XXM1P__0 outp tail inp vss mn2
XXM1N__0 outn tail inn vss mn2
XXMT__0 tail vss vdd vss mn2
XXRP__0 vdd outp vss rr
XXRN__0 vdd outn vss rr
C0 inp vss 2.0f
C1 inn vss 2.0f
C2 inp outp 1.0f
C3 inn outn 1.0f
C4 inp tail 0.3f
C5 inn tail 0.3f
C6 outp vss 5.0f
C7 outn vss 3.5f
C8 outp vdd 0.8f
C9 outn vdd 0.8f
C10 outp outn 0.6f
C11 inp outn 0.2f
C12 inn outp 0.2f
.ends
