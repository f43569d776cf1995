sw_ron on-resistance of the switch cells
* ============================================================================
* sw_ron.sp  DC on-resistance of the switch cells
* ============================================================================

.include ../circuits/sd2_sw_sig.sp
.include ../circuits/sd2_sw_sum.sp
.include ../circuits/sd2_sw_refp.sp
.include ../circuits/sd2_sw_refn.sp

.param itest = 10u
.param vcmi  = 0.75

* ----------------------------------------------------------------------------
* Supply and gate drive
* ----------------------------------------------------------------------------

vdd     vdd       0         {vdd}
von     on_src    0         {vdd}
voff    off_src   0         0
ron     on_src    on        50
roff    off_src   off       50

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------

vsig    sig_src   0         0.6
rsig    sig_src   sig_a     100
xsig    sig_a     sig_b     on off vdd 0 sd2_sw_sig
isig    0         sig_b     {itest}

vsum    sum_src   0         {vcmi}
rsum    sum_src   sum_a     100
xsum    sum_a     sum_b     on off vdd 0 sd2_sw_sum
isum    0         sum_b     {itest}

vrefp   refp_src  0         0.9
rrefp   refp_src  refp_a    100
xrefp   refp_a    refp_b    off vdd sd2_sw_refp
irefp   0         refp_b    {itest}

vrefn   refn_src  0         0.3
rrefn   refn_src  refn_a    100
xrefn   refn_a    refn_b    on 0 sd2_sw_refn
irefn   0         refn_b    {itest}

* ----------------------------------------------------------------------------
* Cs1, four units
* ----------------------------------------------------------------------------

vcs     cs_top    0         dc 0 ac 1
xcs1    cs_top    0         cap_cmim w=7u l=7u
xcs2    cs_top    0         cap_cmim w=7u l=7u
xcs3    cs_top    0         cap_cmim w=7u l=7u
xcs4    cs_top    0         cap_cmim w=7u l=7u

.control
let itest = 10e-6

* Cs1 at the corner
ac lin 1 1meg 1meg
let cs1 = -imag(i(vcs))/(2*pi*1e6)
let cs1_ff = cs1*1e15
set cs1 = "$&cs1"
echo "cs1_ff = $&cs1_ff"

* DAC switches and S3 at vcmi
* The time constant takes the weaker DAC switch and the 100 ohm reference
* source; s3_strength is the stronger DAC switch over S3, which sets the
* summing-node kick.
op
let r_refp = (v(refp_b) - v(refp_a)) / itest
let r_refn = (v(refn_b) - v(refn_a)) / itest
let r_s3   = (v(sum_b) - v(sum_a)) / itest
let r_s4_weak   = (r_refp + r_refn + abs(r_refp - r_refn)) / 2
let r_s4_strong = (r_refp + r_refn - abs(r_refp - r_refn)) / 2
let s3_strength = r_s4_strong / r_s3
echo "ron_refp_ohm = $&r_refp"
echo "ron_refn_ohm = $&r_refn"
echo "ron_s3_ohm = $&r_s3"
echo "s3_strength = $&s3_strength"
let r_path = r_s3 + r_s4_weak + 100
set r_path = "$&r_path"

* signal gate, 0.3 to 0.9 V
dc vsig 0.3 0.9 0.005
let r_sig = (v(sig_b) - v(sig_a)) / itest
let r_sig_max = vecmax(r_sig)
echo "ron_sig_ohm = $&r_sig_max"

* summing-node gate, 0.65 to 0.85 V
dc vsum 0.65 0.85 0.005
let r_sum = (v(sum_b) - v(sum_a)) / itest
let r_sum_max = vecmax(r_sum)
echo "ron_sum_ohm = $&r_sum_max"

* switch time constant, S3 and the weaker DAC switch with the reference source
let tau_ns = $r_path*$cs1*1e9
echo "tau_s3s4_ns = $&tau_ns"
quit
.endc

.end
