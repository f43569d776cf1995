sw_charge: charge that S3 puts on the held summing node when it opens
* ============================================================================
* sw_charge.sp  S3 charge injection into a held summing node
* ============================================================================

.include ../circuits/sd2_sw_sum.sp

.param tclk={1/13.8e6}
.param ton=10n
.param toff={ton + tclk/2}
.csparam toff={toff}

* ----------------------------------------------------------------------------
* Supply, phase drive through kit inverters
* ----------------------------------------------------------------------------

VDD      vdd      0        {vdd}
VCK      ck_s     0        pulse(0 {vdd} {ton} 0.5n 0.5n {tclk/2 - 0.5n} {2*tclk})
RCK      ck_s     ck       50
XDRV1    ckb      ck       vdd 0 sg13g2_inv_2
XDRV2    phi2     ckb      vdd 0 sg13g2_inv_4
XDRV3    phi2b    phi2     vdd 0 sg13g2_inv_4
XWP2     phi2     0        cparasitic c=20f
XWP2B    phi2b    0        cparasitic c=20f

* ----------------------------------------------------------------------------
* Cs1 side, bottom plate held at refn by S4
* ----------------------------------------------------------------------------

VCMI     vcmi_s   0        0.75
RCMI     vcmi_s   top      100
XCS1_1   top      bottom   cap_cmim w=7u l=7u
XCS1_2   top      bottom   cap_cmim w=7u l=7u
XCS1_3   top      bottom   cap_cmim w=7u l=7u
XCS1_4   top      bottom   cap_cmim w=7u l=7u
VREFN    refn_s   0        0.3
RREFN    refn_s   bottom   100
XWTP     top      0        cparasitic c=5f

* ----------------------------------------------------------------------------
* Summing node held at vcmi, as OTA1 holds it through Ci1
* ----------------------------------------------------------------------------

VHOLD    hold     0        0.75
VSENSE   hold     sum      0
XS3      top      sum      phi2     phi2b    vdd      0        sd2_sw_sum

.tran 0.01n {toff + 20n}

.control
run
let t_open = toff - 2n
let t_end = toff + 20n
meas tran q_open integ i(vsense) from=$&t_open to=$&t_end
let q_s3_fc = abs(q_open)*1e15
print q_s3_fc
quit
.endc

.end
