clk_phases phase timing of the clock generator under its switch loads
* ============================================================================
* clk_phases.sp  phase timing under the real switch loads
* ============================================================================

.include ../circuits/sd2_clkgen.sp
.include ../circuits/sd2_sw_sig.sp
.include ../circuits/sd2_sw_sum.sp
.include ../circuits/sd2_sw_sum2.sp
.include ../circuits/sd2_sw_refp.sp
.include ../circuits/sd2_sw_refn.sp
.include ../circuits/sd2_comparator.sp

.param period   = 72.4638n
.param tstart   = 20n
.param trelease = '20n + 3.3*72.4638n'
.param tq       = '20.25n + 8n'

* ----------------------------------------------------------------------------
* Supply, clock, reset and references
* ----------------------------------------------------------------------------

vdd      vdd       0         {vdd}
vclk     clk_src   0         pulse(0 {vdd} {tstart} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk     clk_src   clk       50
vrst     rst_src   0         pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
rrst     rst_src   rst_n     100

vvcm     vcm_src   0         0.6
rvcm     vcm_src   vcm       100
vvcmi    vcmi_src  0         0.75
rvcmi    vcmi_src  vcmi      100
vrefp    refp_src  0         0.9
rrefp    refp_src  refp      100
vrefn    refn_src  0         0.3
rrefn    refn_src  refn      100

* ----------------------------------------------------------------------------
* Comparator decision
* ----------------------------------------------------------------------------

* q moves 8 ns after each rising clk edge, inside the comparator window
* (valid 5 ns after phi1e rises). Bits 1 0 0 1 1 1 0 1 0 0 1 1 0 1.
vq       q_src     0         pwl(0 0
+ {tq + 0*period}  0       {tq + 0*period + 0.2n}  {vdd}
+ {tq + 1*period}  {vdd}   {tq + 1*period + 0.2n}  0
+ {tq + 3*period}  0       {tq + 3*period + 0.2n}  {vdd}
+ {tq + 6*period}  {vdd}   {tq + 6*period + 0.2n}  0
+ {tq + 7*period}  0       {tq + 7*period + 0.2n}  {vdd}
+ {tq + 8*period}  {vdd}   {tq + 8*period + 0.2n}  0
+ {tq + 10*period} 0       {tq + 10*period + 0.2n} {vdd}
+ {tq + 12*period} {vdd}   {tq + 12*period + 0.2n} 0
+ {tq + 13*period} 0       {tq + 13*period + 0.2n} {vdd})
rq       q_src     q_in      100
xqbuf    q         q_in      vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Phase generator
* ----------------------------------------------------------------------------

xgen     clk rst_n q phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db
+        dp dpb dn dnb bs vdd 0 sd2_clkgen

* bs load, a kit flop as in the modulator
xbsff    bs_q bs_qn clk bs vdd vdd 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Switch loads of the whole modulator
* ----------------------------------------------------------------------------

* Channels sit on the bench sources, so each gate sees its working bias.
xs2p     vcmi vcmi phi1e  phi1eb vdd 0 sd2_sw_sum
xs2n     vcmi vcmi phi1e  phi1eb vdd 0 sd2_sw_sum
xs2pp    vcmi vcmi phi1e  phi1eb vdd 0 sd2_sw_sum2
xs2nn    vcmi vcmi phi1e  phi1eb vdd 0 sd2_sw_sum2
xs3p     vcmi vcmi phi2   phi2b  vdd 0 sd2_sw_sum
xs3n     vcmi vcmi phi2   phi2b  vdd 0 sd2_sw_sum
xs3pp    vcmi vcmi phi2   phi2b  vdd 0 sd2_sw_sum2
xs3nn    vcmi vcmi phi2   phi2b  vdd 0 sd2_sw_sum2

xs1p     vcm  vcm  phi1d  phi1db vdd 0 sd2_sw_sig
xs1n     vcm  vcm  phi1d  phi1db vdd 0 sd2_sw_sig
xs1pp    vcm  vcm  phi1d  phi1db vdd 0 sd2_sw_sig
xs1nn    vcm  vcm  phi1d  phi1db vdd 0 sd2_sw_sig
xs6pp    vcm  vcm  phi1d  phi1db vdd 0 sd2_sw_sig
xs6nn    vcm  vcm  phi1d  phi1db vdd 0 sd2_sw_sig
xs5pp    vcm  vcm  phi2d  phi2db vdd 0 sd2_sw_sig
xs5nn    vcm  vcm  phi2d  phi2db vdd 0 sd2_sw_sig

xs4pp    refp refp dpb    vdd sd2_sw_refp
xs4ppp   refp refp dpb    vdd sd2_sw_refp
xs4np    refp refp dnb    vdd sd2_sw_refp
xs4npp   refp refp dnb    vdd sd2_sw_refp
xs4nn    refn refn dp     0   sd2_sw_refn
xs4nnn   refn refn dp     0   sd2_sw_refn
xs4pn    refn refn dn     0   sd2_sw_refn
xs4pnn   refn refn dn     0   sd2_sw_refn

vinp     inp_src   0         0.61
rinp     inp_src   cmp_inp   100
vinn     inn_src   0         0.59
rinn     inn_src   cmp_inn   100
xcmp     cmp_inp cmp_inn phi1e cmp_q cmp_qb vdd 0 sd2_comparator

* CMFB switch gates of both OTAs. Each line drives eight 0.5 um NMOS or
* 1 um PMOS gates at L 0.2 um, lumped here into one eight-finger device.
xcm1     vcm  phi1d  vcm  0    sg13_lv_nmos w=4u l=0.2u ng=8
xcm1b    vcm  phi1db vcm  vdd  sg13_lv_pmos w=8u l=0.2u ng=8
xcm2     vcm  phi2   vcm  0    sg13_lv_nmos w=4u l=0.2u ng=8
xcm2b    vcm  phi2b  vcm  vdd  sg13_lv_pmos w=8u l=0.2u ng=8

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* The modulator's own wire loads, which hang on vss
vss      vss       0         0
.include include/phase_loads.sp
xwbs     bs        0  cparasitic c=10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Start the latch in phase 2 (clk low). Without these hints the operating
* point fails at ss_cold and ngspice falls back to a transient one.
.nodeset v(phi2)={vdd} v(phi2b)=0 v(phi2d)={vdd} v(phi2db)=0
+ v(phi1e)=0 v(phi1eb)={vdd} v(phi1d)=0 v(phi1db)={vdd}

* The 0.2 ns step only caps the internal step; edge times agree with a
* 10 ps step within 3 ps.
.tran 0.2n 1040n

.control
save clk rst_n q bs vdd phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb
run

let vmid     = 0.5 * v(vdd)[0]
let vlow     = 0.1 * v(vdd)[0]
let vhigh    = 0.9 * v(vdd)[0]
let period   = 72.4638e-9
let tfirst   = 20.25e-9
let trelease = 20e-9 + 3.3 * period

let gap12  = 1
let gap21  = 1
let gapmax = 0
let lead   = 1
let lag    = 1
let skew   = 0
let width2 = 1
let edge   = 0

* Edge k of each line belongs to clk cycle k. Cycles 1 and 2 are skipped.
* Minimum and maximum are written as (a + b -+ |a - b|) / 2, because < and >
* are redirections in a control line.
let k = 3
while k le 13

  * non-overlap gaps
  meas tran t1 when v(phi1d)=$&vmid fall=$&k > meas.log
  meas tran t2 when v(phi2)=$&vmid rise=$&k > meas.log
  let gap    = t2 - t1
  let gap12  = (gap + gap12 - abs(gap - gap12)) / 2
  let gapmax = (gap + gapmax + abs(gap - gapmax)) / 2
  meas tran t1 when v(phi2d)=$&vmid fall=$&k > meas.log
  meas tran t2 when v(phi1e)=$&vmid rise=$&k > meas.log
  let gap    = t2 - t1
  let gap21  = (gap + gap21 - abs(gap - gap21)) / 2
  let gapmax = (gap + gapmax + abs(gap - gapmax)) / 2

  * phi1e ahead of phi1d, both edges
  meas tran t1 when v(phi1e)=$&vmid rise=$&k > meas.log
  meas tran t2 when v(phi1d)=$&vmid rise=$&k > meas.log
  let lead = (t2 - t1 + lead - abs(t2 - t1 - lead)) / 2
  meas tran t1 when v(phi1e)=$&vmid fall=$&k > meas.log
  meas tran t2 when v(phi1d)=$&vmid fall=$&k > meas.log
  let lead = (t2 - t1 + lead - abs(t2 - t1 - lead)) / 2

  * phi2 ahead of phi2d
  meas tran t1 when v(phi2)=$&vmid rise=$&k > meas.log
  meas tran t2 when v(phi2d)=$&vmid rise=$&k > meas.log
  let lag = (t2 - t1 + lag - abs(t2 - t1 - lag)) / 2

  * phi2d width, the integration time left for S4
  let knext = k + 1
  meas tran t1 when v(phi2d)=$&vmid rise=$&k > meas.log
  meas tran t2 when v(phi2d)=$&vmid fall=$&knext > meas.log
  let width2 = (t2 - t1 + width2 - abs(t2 - t1 - width2)) / 2

  * phase against complement
  foreach line phi1e phi1d phi2 phi2d
    meas tran t1 when v($line)=$&vmid rise=$&k > meas.log
    meas tran t2 when v({$line}b)=$&vmid fall=$&k > meas.log
    let skew = (abs(t2 - t1) + skew + abs(abs(t2 - t1) - skew)) / 2
    meas tran t1 when v($line)=$&vmid fall=$&k > meas.log
    meas tran t2 when v({$line}b)=$&vmid rise=$&k > meas.log
    let skew = (abs(t2 - t1) + skew + abs(abs(t2 - t1) - skew)) / 2
  end

  * 10 to 90 percent edges
  foreach line phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db
    meas tran t1 trig v($line) val=$&vlow rise=$&k targ v($line) val=$&vhigh rise=$&k > meas.log
    meas tran t2 trig v($line) val=$&vhigh fall=$&k targ v($line) val=$&vlow fall=$&k > meas.log
    let edge = (t1 + edge + abs(t1 - edge)) / 2
    let edge = (t2 + edge + abs(t2 - edge)) / 2
  end

  let k = k + 1
end

* DAC selects, pulses 2 to 5 of each (the bits give at least five)
let k = 2
while k le 5
  foreach line dp dn
    meas tran t1 when v($line)=$&vmid rise=$&k > meas.log
    meas tran t2 when v({$line}b)=$&vmid fall=$&k > meas.log
    let skew = (abs(t2 - t1) + skew + abs(abs(t2 - t1) - skew)) / 2
    meas tran t1 when v($line)=$&vmid fall=$&k > meas.log
    meas tran t2 when v({$line}b)=$&vmid rise=$&k > meas.log
    let skew = (abs(t2 - t1) + skew + abs(abs(t2 - t1) - skew)) / 2
  end
  foreach line dp dpb dn dnb
    meas tran t1 trig v($line) val=$&vlow rise=$&k targ v($line) val=$&vhigh rise=$&k > meas.log
    meas tran t2 trig v($line) val=$&vhigh fall=$&k targ v($line) val=$&vlow fall=$&k > meas.log
    let edge = (t1 + edge + abs(t1 - edge)) / 2
    let edge = (t2 + edge + abs(t2 - edge)) / 2
  end
  let k = k + 1
end

* bs: q at each falling clk edge after release, against bs just before the
* next rising edge
let bs_ok = 1
let k = 4
while k le 13
  let tfall = tfirst + (k - 0.5) * period
  let trise = tfirst + k * period - 0.3e-9
  meas tran qs find v(q) at=$&tfall > meas.log
  meas tran bsv find v(bs) at=$&trise > meas.log
  let qbit  = qs gt vmid
  let bsbit = bsv gt vmid
  let bs_ok = bs_ok * (1 - abs(qbit - bsbit))
  let k = k + 1
end

* bs held low while rst_n is low
meas tran bsmax max v(bs) from=5n to=$&trelease > meas.log
let bs_reset = bsmax lt vlow

let gap12_ns  = gap12 * 1e9
let gap21_ns  = gap21 * 1e9
let gapmax_ns = gapmax * 1e9
let lead_ns   = lead * 1e9
let lag_ns    = lag * 1e9
let skew_ns   = skew * 1e9
let phi2_ns   = width2 * 1e9
let edge_ns   = edge * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gapmax_ns = $&gapmax_ns"
echo "lead_ns = $&lead_ns"
echo "lag_ns = $&lag_ns"
echo "skew_ns = $&skew_ns"
echo "phi2_ns = $&phi2_ns"
echo "edge_ns = $&edge_ns"
echo "bs_ok = $&bs_ok"
echo "bs_reset = $&bs_reset"
quit
.endc

.end
