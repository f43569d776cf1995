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

.control
let itest = 10e-6

* DAC switches and S3 at vcmi
* ron_s3s4 takes the weaker DAC switch; s3_strength is the stronger DAC
* switch over S3, which sets the summing-node kick.
op
let r_refp = (v(refp_b) - v(refp_a)) / itest
let r_refn = (v(refn_b) - v(refn_a)) / itest
let r_s3   = (v(sum_b) - v(sum_a)) / itest
let r_s4_weak   = (r_refp + r_refn + abs(r_refp - r_refn)) / 2
let r_s4_strong = (r_refp + r_refn - abs(r_refp - r_refn)) / 2
let r_s3s4      = r_s3 + r_s4_weak
let s3_strength = r_s4_strong / r_s3
echo "ron_refp_ohm = $&r_refp"
echo "ron_refn_ohm = $&r_refn"
echo "ron_s3_ohm = $&r_s3"
echo "ron_s3s4_ohm = $&r_s3s4"
echo "s3_strength = $&s3_strength"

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
.endc

.end
