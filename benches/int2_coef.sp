int2_coef: second integrator input and DAC coefficients
* ============================================================================
* int2_coef.sp  measured a2 and b2 of the second integrator
* ============================================================================
* x1 is held by the bench and q toggles every cycle. With x1 at zero each
* cycle moves x2 by -b2 y, y = +-0.6 V; with x1 at 0.1 V two cycles move it
* by 2 a2 x1, the DAC steps cancelling. The capacitors give a2 = 1/4 and
* b2 = 1/24.

.include ../circuits/sd2_int2.sp

.param tclk={1/13.8e6}
.param tramp=1u
.param vrefp=0.9
.param vrefn=0.3
.param first=60
.param tx1={(first + 1.25)*tclk}
.param tstop={(first + 4)*tclk}
.csparam tclk={tclk}
.csparam first={first}
.csparam tramp={tramp}

* ----------------------------------------------------------------------------
* Supply, references, x1 from the bench
* ----------------------------------------------------------------------------

.include include/supply_refs.sp
VX1P x1p_s 0 pwl(0 0 {tramp} 0.6 {tx1} 0.6 {tx1 + 1n} 0.65)
VX1N x1n_s 0 pwl(0 0 {tramp} 0.6 {tx1} 0.6 {tx1 + 1n} 0.55)
RX1P x1p_s x1p 100
RX1N x1n_s x1n 100

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XBIAS iota1 iota2 vdd vss sd2_bias
XOTA1BIAS iota1 iota1 vss vss sg13_lv_nmos w=2u l=0.13u m=8  $ stands for OTA1's bias input

* ----------------------------------------------------------------------------
* Phases from the bench, integrator, comparator load
* ----------------------------------------------------------------------------

.include include/phase_sources.sp
XINT2 x1p x1n refp refn vcm vcmi x2p x2n iota2
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss sd2_int2
XCMP x2p x2n phi1e qc qcb vdd vss sd2_comparator
.include include/phase_loads.sp

.tran 1n {tstop} uic

* ----------------------------------------------------------------------------
* x2 at the end of successive hold phases
* ----------------------------------------------------------------------------
* Cycle c samples in [tclk/2 + c tclk, (c + 1) tclk] and integrates just
* after. Cycles first-1 and first integrate x1 = 0, cycles first+1 and
* first+2 integrate 0.1 V.

.control
run
let xd = v(x2p) - v(x2n)
let ta = first*tclk - 1n
let tb = (first + 1)*tclk - 1n
let tc = (first + 2)*tclk - 1n
let td = (first + 4)*tclk - 1n
meas tran xa find xd at=$&ta
meas tran xb find xd at=$&tb
meas tran xc find xd at=$&tc
meas tran xe find xd at=$&td
let b2 = abs((xb - xa) - (xc - xb))/(2*0.6)
let a2 = ((xe - xc) - (xc - xa))/(2*0.1)
print a2 b2

* x2's output common mode against OTA2's own vcmo at the end of each phase:
* cm_mv over the last six clocks, when the start-up error has decayed
* (clock 60 on, about 4.3 us), and cm_release_mv over clocks 26 to 28, where
* mod_dc releases rst_n at 2 us
let cm = (v(x2p) + v(x2n))/2 - v(xint2.xota.vcmo)
let cm_mv = 0
let k = 2*(first - 2)
while k <= 2*(first + 4)
  let t = k*tclk/2 - 1n
  meas tran cm_at find cm at=$&t
  if abs(cm_at)*1e3 > cm_mv
    let cm_mv = abs(cm_at)*1e3
  end
  let k = k + 1
end
let cm_release_mv = 0
let k = 52
while k <= 58
  let t = k*tclk/2 - 1n
  meas tran cm_at find cm at=$&t
  if abs(cm_at)*1e3 > cm_release_mv
    let cm_release_mv = abs(cm_at)*1e3
  end
  let k = k + 1
end
print cm_mv cm_release_mv
quit
.endc

.end
