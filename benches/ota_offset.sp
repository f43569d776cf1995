ota_offset: OTA1 offset from the drift of the clocked first integrator
* ============================================================================
* ota_offset.sp  OTA1 offset from integrator drift at zero input
* ============================================================================
* Input and both references sit at 0.6 V, so every sampled charge is zero
* and x1 moves only by the offset: dx1 per cycle = Vos Cs1/Ci1.

.include ../circuits/sd2_int1.sp

.param tclk={1/13.8e6}
.param tramp=1u
.param vrefp=0.6
.param vrefn=0.6
.param first=30
.param span=12
.param tstop={(first + span + 1)*tclk}
.csparam tclk={tclk}
.csparam first={first}
.csparam span={span}

* ----------------------------------------------------------------------------
* Supply, references, zero input
* ----------------------------------------------------------------------------

.include include/supply_refs.sp
VINP vinp_s 0 pwl(0 0 {tramp} 0.6)
VINN vinn_s 0 pwl(0 0 {tramp} 0.6)
RINP vinp_s vinp 100
RINN vinn_s vinn 100

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XBIAS iota1 iota2 vdd vss sd2_bias
XOTA2BIAS iota2 iota2 vss vss sg13_lv_nmos w=2u l=0.13u m=4  $ stands for OTA2's bias input

* ----------------------------------------------------------------------------
* Phases and DAC selects from the bench
* ----------------------------------------------------------------------------

.include include/phase_sources.sp

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

XINT1 vinp vinn refp refn vcmi x1p x1n iota1
+ phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db dp dpb dn dnb vdd vss sd2_int1
.include include/phase_loads.sp

.tran 1n {tstop} 0 2n uic
* Step control of mod_dc (doc/attempts/mod_dc_cpu.rst). Against the
* sign-off default (reltol 1e-4) the offset moved by 7 and 11% on two
* seeds, and a sample takes about 1.3 CPU minutes in place of 3.4
* (doc/attempts/ota_offset.rst).
.options reltol=1e-3 method=gear

* ----------------------------------------------------------------------------
* x1 at the end of two hold phases, span cycles apart
* ----------------------------------------------------------------------------

.control
run
let xd = v(x1p) - v(x1n)
let t0 = (first + 1)*tclk - 1n
let t1 = (first + span + 1)*tclk - 1n
meas tran x0 find xd at=$&t0
meas tran x1 find xd at=$&t1
let offset_mv = (x1 - x0)/span*48/4*1e3
print offset_mv
quit
.endc

.end
