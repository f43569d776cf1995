* cmp_decide: sd2_comparator decisions at 13.8 MHz
* ============================================================================
* cmp_decide.sp  comparator decisions and latch delay
* ============================================================================

.include ../circuits/sd2_comparator.sp

.param period = 72.4638n

* ----------------------------------------------------------------------------
* Supply and latch clock
* ----------------------------------------------------------------------------

vsup   vdd    0     {vdd}
vgnd   vss    0     0

vlat   latsrc 0     pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rlat   latsrc lat   50
xwlat  lat    vss   cparasitic  c=10f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* Differential pattern in mV, one value a cycle, repeated at common modes
* of 0.6, 0.45 and 0.75 V:
*   +1 -1 +1 -200 +200 -1 +200 -200 +1 -200 +1 -1
* Every value has the other sign from the one before, so q toggles on every
* counted decision. The first latch edge is a warm-up at -1 mV and is not
* counted. Values change a quarter period before the rising latch edge.
vcm    cm     0     pwl(0 0.6 960.1449n 0.6 961.1449n 0.45 1829.7101n 0.45 1830.7101n 0.75)
vhp    insp   cm    pwl(0 -0.5m
+                       90.5797n  -0.5m  91.5797n   0.5m 163.0435n   0.5m 164.0435n  -0.5m
+                      235.5072n  -0.5m 236.5072n   0.5m 307.9710n   0.5m 308.9710n  -100m
+                      380.4348n  -100m 381.4348n   100m 452.8986n   100m 453.8986n  -0.5m
+                      525.3623n  -0.5m 526.3623n   100m 597.8261n   100m 598.8261n  -100m
+                      670.2899n  -100m 671.2899n   0.5m 742.7536n   0.5m 743.7536n  -100m
+                      815.2174n  -100m 816.2174n   0.5m 887.6812n   0.5m 888.6812n  -0.5m
+                      960.1449n  -0.5m) r=90.5797n
vhn    insn   cm    pwl(0 0.5m
+                       90.5797n   0.5m  91.5797n  -0.5m 163.0435n  -0.5m 164.0435n   0.5m
+                      235.5072n   0.5m 236.5072n  -0.5m 307.9710n  -0.5m 308.9710n   100m
+                      380.4348n   100m 381.4348n  -100m 452.8986n  -100m 453.8986n   0.5m
+                      525.3623n   0.5m 526.3623n  -100m 597.8261n  -100m 598.8261n   100m
+                      670.2899n   100m 671.2899n  -0.5m 742.7536n  -0.5m 743.7536n   100m
+                      815.2174n   100m 816.2174n  -0.5m 887.6812n  -0.5m 888.6812n   0.5m
+                      960.1449n   0.5m) r=90.5797n
rinp   insp   inp   100
rinn   insn   inn   100
xwinp  inp    vss   cparasitic  c=20f
xwinn  inn    vss   cparasitic  c=20f

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------

xdut   inp inn lat q qb vdd vss  sd2_comparator

* q drives the DAC select gates of the clock generator
xwq    q      vss   cparasitic  c=10f
xand   dp     q     vdd   vdd vss  sg13g2_and2_1
xinv   qn     q     vdd   vss      sg13g2_inv_1
xwqb   qb     vss   cparasitic  c=5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 20p 2717.4n 0 0.2n

* The output latch is bistable and the operating point would leave it at its
* metastable point, so q starts low. The warm-up decision sets it low too.
.ic v(q)=0

.control
run
linearize v(vdd) v(lat) v(q) v(inp) v(inn) v(insp) v(insn)

* setup
let half     = v(vdd)[0] / 2
let step     = time[1] - time[0]
let period   = 72.4638e-9
let latspan  = floor(8e-9 / step)
let qspan    = floor(60e-9 / step)
let kickspan = floor(20e-9 / step)
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0
let wrong    = 0
let wrong_cm = vector(3) * 0
let tq       = vector(36) * 0
let kick     = 0
let disturb  = abs(v(inp) - v(inn) - v(insp) + v(insn))

* decisions, delays and kickback, cycle by cycle
let k = 1
while k le 36
  let edge  = period / 2 + k * period
  let first = floor((edge - 1e-9) / step)
  let latwin = v(lat)[first, first + latspan]
  let tlat  = (edge - 1e-9) + mean(latwin lt half) * length(latwin) * step
  let want  = expected[k - 1 - 12 * floor((k - 1) / 12)]
  let qwin  = v(q)[first, first + qspan]
  let pending = (want * (qwin lt half)) + ((1 - want) * (qwin gt half))
  let tq[k - 1] = (edge - 1e-9) + mean(pending) * length(pending) * step - tlat
  let got = v(q)[floor((edge + period - 1e-9) / step)] gt half
  if got ne want
    let wrong = wrong + 1
    let m = floor((k - 1) / 12)
    let wrong_cm[m] = wrong_cm[m] + 1
  end
  let dev = vecmax(disturb[first, first + kickspan])
  if dev gt kick
    let kick = dev
  end
  let k = k + 1
end

* q must change exactly once a cycle from the first counted edge on
let level   = v(q)[floor((1.5 * period - 2e-9) / step), length(time) - 1] gt half
let toggles = mean(abs(level[1, length(level) - 1] - level[0, length(level) - 2])) * (length(level) - 1)

* figures
let tq_ns       = vecmax(tq) * 1e9
let tq_cm060_ns = vecmax(tq[0, 11]) * 1e9
let tq_cm045_ns = vecmax(tq[12, 23]) * 1e9
let tq_cm075_ns = vecmax(tq[24, 35]) * 1e9
let wrong_cm060 = wrong_cm[0]
let wrong_cm045 = wrong_cm[1]
let wrong_cm075 = wrong_cm[2]
let kick_mv     = kick * 1e3
print wrong tq_ns toggles
print wrong_cm060 wrong_cm045 wrong_cm075 tq_cm060_ns tq_cm045_ns tq_cm075_ns kick_mv
quit
.endc

.end
