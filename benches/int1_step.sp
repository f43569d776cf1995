int1_step: first integrator settling after a 0.4 V step
* ============================================================================
* int1_step.sp  first integrator settling, stretched integration phase
* ============================================================================

.include ../circuits/sd2_int1.sp

.param tclk={1/13.8e6}
.param warm=30
.param stretch={2*tclk}
.param tramp=1u
.param ta={(warm + 1)*tclk}
.param tb={ta + stretch + 7*tclk}
.param tstop={tb + tclk/2 + stretch}
.csparam tclk={tclk}
.csparam stretch={stretch}
.csparam half={vdd/2}
.csparam ta={ta}
.csparam tb={tb}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

.param vrefp=0.9
.param vrefn=0.3
.include include/supply_refs.sp
XBIAS iota1 iota2 vdd vss sd2_bias
XOTA2BIAS iota2 iota2 vss vss sg13_lv_nmos w=2u l=0.13u m=4  $ stands for OTA2's bias input

* ----------------------------------------------------------------------------
* Clock: warm cycles, step A with a stretched phi2, seven cycles, step B
* ----------------------------------------------------------------------------
* Step B ends the run inside its own stretched phi2.

VCLKA clk_a 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} {warm + 1})
VCLKB clk_s clk_a pulse(0 {vdd} {ta + stretch + tclk/2} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} 7)
RCLK clk_s clk 50
VRST rst_s 0 0
RRST rst_s rst_n 50

* ----------------------------------------------------------------------------
* Input and DAC bit
* ----------------------------------------------------------------------------
* The warm cycles feed -0.6 V against q = 0, so x1 stands still. Step A
* feeds +0.4 V, the fourth cycle after it takes x1 back by 0.2 V with q = 1,
* and step B feeds full scale against the opposite bit.

.param tsa={ta - 0.75*tclk}
.param tsr={ta + 0.6*stretch}
.param tsb={tb - 0.75*tclk}
.param tq1={ta + stretch + 3.5*tclk + 5n}
.param tq0={ta + stretch + 4.5*tclk + 5n}
VINP vinp_s 0 pwl(0 0 {tramp} 0.3 {tsa} 0.3 {tsa + 1n} 0.8 {tsr} 0.8 {tsr + 1n} 0.3 {tsb} 0.3 {tsb + 1n} 0.9)
VINN vinn_s 0 pwl(0 0 {tramp} 0.9 {tsa} 0.9 {tsa + 1n} 0.4 {tsr} 0.4 {tsr + 1n} 0.9 {tsb} 0.9 {tsb + 1n} 0.3)
RINP vinp_s vinp 100
RINN vinn_s vinn 100
VQ q_s 0 pwl(0 0 {tq1} 0 {tq1 + 0.5n} {vdd} {tq0} {vdd} {tq0 + 0.5n} 0)
RQ q_s q 100

* ----------------------------------------------------------------------------
* Phases and the integrator
* ----------------------------------------------------------------------------

XCLK clk rst_n q phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb bs vdd vss sd2_clkgen
XINT1 vinp vinn refp refn vcmi x1p x1n iota1
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss sd2_int1
XBS bs_q bs_qn clk bs rst_n vdd vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Next stage: the second integrator's sampling branch
* ----------------------------------------------------------------------------

XS1P x1p b2p phi1d phi1db vdd vss sd2_sw_sig
XS1N x1n b2n phi1d phi1db vdd vss sd2_sw_sig
XS5P b2p vcm phi2d phi2db vdd vss sd2_sw_sig
XS5N b2n vcm phi2d phi2db vdd vss sd2_sw_sig
XS2P t2p vcmi phi1e phi1eb vdd vss sd2_sw_sum2
XS2N t2n vcmi phi1e phi1eb vdd vss sd2_sw_sum2
XCS2P_1 t2p b2p cap_cmim w=7u l=7u
XCS2P_2 t2p b2p cap_cmim w=7u l=7u
XCS2P_3 t2p b2p cap_cmim w=7u l=7u
XCS2P_4 t2p b2p cap_cmim w=7u l=7u
XCS2P_5 t2p b2p cap_cmim w=7u l=7u
XCS2P_6 t2p b2p cap_cmim w=7u l=7u
XCS2N_1 t2n b2n cap_cmim w=7u l=7u
XCS2N_2 t2n b2n cap_cmim w=7u l=7u
XCS2N_3 t2n b2n cap_cmim w=7u l=7u
XCS2N_4 t2n b2n cap_cmim w=7u l=7u
XCS2N_5 t2n b2n cap_cmim w=7u l=7u
XCS2N_6 t2n b2n cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* Phase-line wire loads
* ----------------------------------------------------------------------------

.include include/phase_loads.sp

.tran 0.5n {tstop} 0 1n uic

.control
run
let xd = v(x1p) - v(x1n)
meas tran t2a when v(phi2)=$&half rise=1 from=$&ta
meas tran t2b when v(phi2)=$&half rise=1 from=$&tb
let enda = ta + stretch + tclk/2 - 1n
let endb = tb + stretch + tclk/2 - 1n
meas tran xa0 find xd at=$&t2a
meas tran xa1 find xd at=$&enda
meas tran xb0 find xd at=$&t2b
meas tran xb1 find xd at=$&endb
let erra = abs(xd - xa1) - 1e-3*abs(xa1 - xa0)
let errb = abs(xd - xb1) - 1e-3*abs(xb1 - xb0)
meas tran lasta when erra=0 cross=last from=$&t2a to=$&enda
meas tran lastb when errb=0 cross=last from=$&t2b to=$&endb
let settle_ns = (lasta - t2a)*1e9
let settle_fs_ns = (lastb - t2b)*1e9
let step_a_v = xa1 - xa0
let step_b_v = xb1 - xb0
print settle_ns settle_fs_ns step_a_v step_b_v

* clocked output common mode against the OTA's own target, at the end of
* every phase: cm_mv over the cycles between the steps, cm_release_mv over
* the cycles around 2 us, where mod_dc releases rst_n
let cmd = (v(x1p) + v(x1n))/2 - v(xint1.xota.vcmo)
let cm_worst = 0
let cycle = 26
while cycle le 28
  let at_end = tclk/2 + cycle*tclk - 1n
  meas tran cm_here find cmd at=$&at_end
  let cm_worst = max(cm_worst, abs(cm_here))
  let at_end = (cycle + 1)*tclk - 1n
  meas tran cm_here find cmd at=$&at_end
  let cm_worst = max(cm_worst, abs(cm_here))
  let cycle = cycle + 1
end
let cm_release_mv = cm_worst*1e3
let cm_worst = 0
let cycle = 1
while cycle le 6
  let at_end = ta + stretch + tclk/2 + cycle*tclk - 1n
  meas tran cm_here find cmd at=$&at_end
  let cm_worst = max(cm_worst, abs(cm_here))
  let at_end = at_end + tclk/2
  meas tran cm_here find cmd at=$&at_end
  let cm_worst = max(cm_worst, abs(cm_here))
  let cycle = cycle + 1
end
let cm_mv = cm_worst*1e3
print cm_mv cm_release_mv
* For the datasheet (sd2/datasheet.py), step_a.txt in the run's folder: x1's
* differential output and phi2 over step A only, from 5 ns before phi2 rises
* to the end of the settling window (enda), a few hundred points.
let iwa = floor(mean(time lt (t2a - 5n))*length(time) + 0.5)
let iwb = floor(mean(time le enda)*length(time) + 0.5) - 1
let step_t = time[iwa,iwb]
let step_xd = xd[iwa,iwb]
let step_phi2 = v(phi2)[iwa,iwb]
setplot new
let t = tran1.step_t
let xd = tran1.step_xd
let phi2 = tran1.step_phi2
setscale t
set wr_singlescale
set wr_vecnames
wrdata step_a.txt xd phi2
quit
.endc

.end
