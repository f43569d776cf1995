ota_cm_shift: OTA1 output common mode over its differential swing, clocked CMFB
* ============================================================================
* ota_cm_shift.sp  OTA1 common-mode shift over the swing, clocked CMFB
* ============================================================================

.include ../circuits/sd2_sw_sig.sp
.include ../circuits/sd2_sw_sum2.sp

* The CMFB removes a common-mode error with a time constant of about 11
* clocks, (C1 + C2)/C2, so every set point lasts five of them and more
* before its mean is taken over the last span clocks.
.param tclk={1/13.8e6}
.param first=56
.param hold=60
.param span=8
.param swing=0.2
.param kp=0.02
.param taui=25u
.param t1={first*tclk}
.param t2={(first + hold)*tclk}
.param tstop={(first + 2*hold)*tclk}
.csparam tclk={tclk}
.csparam span={span}
.csparam swing={swing}
.csparam t1={t1}
.csparam t2={t2}
.csparam tstop={tstop}

* ----------------------------------------------------------------------------
* Supply, common modes, bias current
* ----------------------------------------------------------------------------

* Fixed sources, so that the run starts from an operating point at the
* full supply and not from a ramp.
VDD   vdd     0       {vdd}
VSS   vss     0       0
VVCM  vcm_s   0       0.6
VVCMI vcmi_s  0       0.75
RVCM  vcm_s   vcm     100
RVCMI vcmi_s  vcmi    100
IB    vdd     ibias   10u

* ----------------------------------------------------------------------------
* Phases from the bench
* ----------------------------------------------------------------------------

.include include/phase_sources.sp

* ----------------------------------------------------------------------------
* Differential output set point and servo
* ----------------------------------------------------------------------------

* The set point is 0 V, then +swing, then -swing. A PI servo drives the
* differential input at about 1 MHz of loop bandwidth, well under the
* clock, so that the CMFB sees a steady differential output.
VSET  set     0       pwl(0 0 {t1} 0 {t1 + 10n} {swing} {t2} {swing} {t2 + 10n} {-swing})
BERR  0       integ   i='v(set) - v(outp) + v(outn)'
CINT  integ   0       {taui}
* The integrator is held at zero for the operating point and released
* with the CMFB holds below. A leak in its place left the operating point
* to source stepping or ngspice's transient fallback at some corners.
BINT  integ   0       i='v(integ)*max(0, 1 - time/10n)'
EIP   inp     vcmi    vol='(v(integ) + kp*(v(set) - v(outp) + v(outn)))/2'
EIN   inn     vcmi    vol='-(v(integ) + kp*(v(set) - v(outp) + v(outn)))/2'

* ----------------------------------------------------------------------------
* OTA with its own clocked CMFB
* ----------------------------------------------------------------------------

XOTA  inp     inn     outp    outn    ibias   phi1d   phi1db  phi2    phi2b   vdd     vss     sd2_ota

* The CMFB node and the C2 plates have no DC path while every switch is
* open at time zero, and the operating point fails without one. 1 mS
* conductances hold them at the steady state of the switched-capacitor
* loop (C2 charged to vcmo - vbr) and fade out over the first 10 ns, before
* the first phase, so the clocked loop alone holds these nodes afterwards.
* Inductors in their place stopped the first time step.
ECM   cmfx      0          vol='v(xota.vbr) + (v(outp) + v(outn))/2 - v(xota.vcmo)'
BCM   cmfx      xota.cmfb  i='1m*(v(cmfx) - v(xota.cmfb))*max(0, 1 - time/10n)'
BC2TP xota.vcmo xota.c2tp  i='1m*(v(xota.vcmo) - v(xota.c2tp))*max(0, 1 - time/10n)'
BC2TN xota.vcmo xota.c2tn  i='1m*(v(xota.vcmo) - v(xota.c2tn))*max(0, 1 - time/10n)'
BC2BP xota.vbr  xota.c2bp  i='1m*(v(xota.vbr) - v(xota.c2bp))*max(0, 1 - time/10n)'
BC2BN xota.vbr  xota.c2bn  i='1m*(v(xota.vbr) - v(xota.c2bn))*max(0, 1 - time/10n)'

* ----------------------------------------------------------------------------
* Output loads of the first integrator
* ----------------------------------------------------------------------------

* Ci1 to the summing node that each output feeds back to
XCI1P inn     outp    cap_cmim w=7u l=7u m=48
XCI1N inp     outn    cap_cmim w=7u l=7u m=48
XWXP  outp    vss     cparasitic c=20f
XWXN  outn    vss     cparasitic c=20f

* sampling branch of the second integrator
XS1P  outp    b2p     phi1d   phi1db  vdd     vss     sd2_sw_sig
XS1N  outn    b2n     phi1d   phi1db  vdd     vss     sd2_sw_sig
XS5P  b2p     vcm     phi2d   phi2db  vdd     vss     sd2_sw_sig
XS5N  b2n     vcm     phi2d   phi2db  vdd     vss     sd2_sw_sig
XS2P  t2p     vcmi    phi1e   phi1eb  vdd     vss     sd2_sw_sum2
XS2N  t2n     vcmi    phi1e   phi1eb  vdd     vss     sd2_sw_sum2
XCS2P t2p     b2p     cap_cmim w=7u l=7u m=6
XCS2N t2n     b2n     cap_cmim w=7u l=7u m=6

* Cs2 floats at time zero too, and is held in the same way.
BT2P  vcmi      t2p        i='1m*(v(vcmi) - v(t2p))*max(0, 1 - time/10n)'
BT2N  vcmi      t2n        i='1m*(v(vcmi) - v(t2n))*max(0, 1 - time/10n)'
BB2P  vcm       b2p        i='1m*(v(vcm) - v(b2p))*max(0, 1 - time/10n)'
BB2N  vcm       b2n        i='1m*(v(vcm) - v(b2n))*max(0, 1 - time/10n)'

.include include/phase_loads.sp

.tran 1n {tstop} 0 2n
* Against reltol 1e-4 and a 1 ns step, each moved the figure by 0.02 mV at
* tt, and the run takes about half the time.
.options reltol=1e-3

* ----------------------------------------------------------------------------
* Output common mode at the end of each set point
* ----------------------------------------------------------------------------

.control
save v(outp) v(outn) v(xota.vcmo)
run
let cm = (v(outp) + v(outn))/2 - v(xota.vcmo)
let vod = v(outp) - v(outn)

* means over the last span clocks of each set point
let stop0 = t1
let stop1 = t2
let stop2 = tstop
let from0 = stop0 - span*tclk
let from1 = stop1 - span*tclk
let from2 = stop2 - span*tclk
meas tran cm_zero  avg cm  from=$&from0 to=$&stop0
meas tran cm_high  avg cm  from=$&from1 to=$&stop1
meas tran cm_low   avg cm  from=$&from2 to=$&stop2
meas tran vod_high avg vod from=$&from1 to=$&stop1
meas tran vod_low  avg vod from=$&from2 to=$&stop2
let cm0_mv = cm_zero*1e3
let cm_high_mv = (cm_high - cm_zero)*1e3
let cm_low_mv = (cm_low - cm_zero)*1e3
let vod_high_mv = vod_high*1e3
let vod_low_mv = vod_low*1e3
print cm0_mv cm_high_mv cm_low_mv vod_high_mv vod_low_mv

* no figure from a run that stopped early or left its set point
let finished = time[length(time) - 1] ge tstop - 1n
let held = abs(vod_high - swing) le 2m
let held = held*(abs(vod_low + swing) le 2m)
if finished*held
  let cm_shift_mv = max(abs(cm_high_mv), abs(cm_low_mv))
  print cm_shift_mv
else
  echo "error: the run stopped early or the servo left its set point"
end
quit
.endc

.end
