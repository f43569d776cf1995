* bias_start: sd2_bias start-up from the zero state
* ============================================================================
* bias_start.sp  bias start-up after a supply ramp
* ============================================================================

.include ../circuits/sd2_bias.sp
.include ../circuits/sd2_ota.sp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vramp  vsup  0     pwl(0 0 1u {vdd})
rsup   vsup  vdd   1
vgnd   vss   0     0

* ----------------------------------------------------------------------------
* References and phases
* ----------------------------------------------------------------------------

* The references ramp with the supply, and the phases are held in the
* integration state (p2 high) from the supply itself.
vcm     cmsrc   0     pwl(0 0 1u 0.6)
vcmi    cmisrc  0     pwl(0 0 1u 0.75)
rcm     cmsrc   vcm   100
rcmi1   cmisrc  in1   100
rcmi2   cmisrc  in2   100
rhi     vdd     hi    50
rlo     vss     lo    50

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------

xdut   iota1 iota2 vddb vss  sd2_bias
vamdd  vdd   vddb  0         $ ammeter of the bias cell's supply pin, for idd_ua only

* Both OTAs load the bias, and the 0 V sources serve as ammeters.
vam1   iota1 load1 0
vam2   iota2 load2 0
xw1    iota1 vss   cparasitic  c=20f
xw2    iota2 vss   cparasitic  c=20f
xota1  in1 in1 out1p out1n load1 lo hi hi lo vdd vss  sd2_ota
xota2  in2 in2 out2p out2n load2 lo hi hi lo vdd vss  sd2_ota
xc1p   out1p vss   cap_cmim  w=7u  l=7u  m=12
xc1n   out1n vss   cap_cmim  w=7u  l=7u  m=12
xc2p   out2p vss   cap_cmim  w=7u  l=7u  m=12
xc2n   out2n vss   cap_cmim  w=7u  l=7u  m=12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* uic starts every node at 0 V with the supply, so no operating point is
* solved and the start-up circuit must do the whole job.
.tran 2n 6u 0 5n uic

.control
run
meas tran iota1_end avg i(vam1) from=5.5u to=6u
meas tran iota2_end avg i(vam2) from=5.5u to=6u
let error = abs(i(vam1) / iota1_end - 1)
meas tran settled when error=0.02 cross=last
let start_us = settled * 1e6
let iota1_ua = iota1_end * 1e6
let iota2_ua = iota2_end * 1e6
print start_us iota1_ua iota2_ua
* For the datasheet (sd2/datasheet.py): idd_ua, the bias cell's supply
* current after start-up (core, both outputs and the start-up pull-up),
* averaged over the same window as iota1_end.
meas tran idd_end avg i(vamdd) from=5.5u to=6u
let idd_ua = idd_end * 1e6
print idd_ua
quit
.endc

.end
