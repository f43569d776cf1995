ota_dc_gain: OTA1 differential DC gain over its swing, open loop
* ============================================================================
* ota_dc_gain.sp  OTA1 DC gain over the output swing, 10 uA bias
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, common mode, bias current
* ----------------------------------------------------------------------------

VDD   vdd     0       {vdd}
VSS   vss     0       0
VVCMI vcmi_s  0       0.75
RVCMI vcmi_s  vcmi    100
VHI   hi      0       {vdd}
VLO   lo      0       0
IB    vdd     ibias   10u

* ----------------------------------------------------------------------------
* OTA, input servo and common-mode fixture
* ----------------------------------------------------------------------------

* The servo sets the input so that the differential output follows vset,
* and the gain is the slope vod/vid along the sweep. The clocked CMFB holds
* cmfb at vbr + (outp + outn)/2 - vcmo; with the phases static that node
* floats, so the fixture sets it, and VOFF moves the output common mode by
* the CMFB's tolerance.
VSET  set     0       0
VOFF  off     0       0
EIP   inp     vcmi    vol='(v(set) - v(outp) + v(outn))/2'
EIN   inn     vcmi    vol='-(v(set) - v(outp) + v(outn))/2'
XOTA  inp     inn     outp    outn    ibias   lo      hi      hi      lo      vdd     vss     sd2_ota
ECM   cmfx    0       vol='v(xota.vbr) + (v(outp) + v(outn))/2 - v(xota.vcmo) - v(off)'
LCM   cmfx    xota.cmfb 1e9

* ----------------------------------------------------------------------------
* Lowest differential gain over +-0.2 V, and the margins of the devices
* ----------------------------------------------------------------------------

.control
* gain over the swing, output common mode at its target and 25 mV off
save v(outp) v(outn) v(inp) v(inn)
+ @n.xota.xm1pd_1.nsg13_lv_nmos[vds] @n.xota.xm1pd_1.nsg13_lv_nmos[vdss]
+ @n.xota.xm2pd_1.nsg13_lv_pmos[vds] @n.xota.xm2pd_1.nsg13_lv_pmos[vdss]
+ @n.xota.xm2nd_1.nsg13_lv_pmos[vds] @n.xota.xm2nd_1.nsg13_lv_pmos[vdss]
+ @n.xota.xm3pd.nsg13_lv_pmos[vds] @n.xota.xm3pd.nsg13_lv_pmos[vdss]
+ @n.xota.xm3nd.nsg13_lv_pmos[vds] @n.xota.xm3nd.nsg13_lv_pmos[vdss]
+ @n.xota.xm4pd.nsg13_lv_nmos[vds] @n.xota.xm4pd.nsg13_lv_nmos[vdss]
+ @n.xota.xm4nd.nsg13_lv_nmos[vds] @n.xota.xm4nd.nsg13_lv_nmos[vdss]
+ @n.xota.xm5pd_1.nsg13_lv_nmos[vds] @n.xota.xm5pd_1.nsg13_lv_nmos[vdss]
+ @n.xota.xm5nd_1.nsg13_lv_nmos[vds] @n.xota.xm5nd_1.nsg13_lv_nmos[vdss]
+ @n.xota.xmtd.nsg13_lv_nmos[vds] @n.xota.xmtd.nsg13_lv_nmos[vdss]
option reltol=1e-6 vntol=1e-9
set lowest = 1000
foreach offset -0.025 0.025 0
  alter voff dc=$offset
  dc vset -0.26 0.26 0.005
  let vod = v(outp) - v(outn)
  let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
  let inside = abs(vod) le 0.2
  let lowest_here = min($lowest, vecmin(gain*inside + 1000*(1 - inside)))
  set lowest = "$&lowest_here"
end
let gain_db = $lowest

* zero-swing gain and drain-source margins at the target common mode, the last sweep
meas dc gain0_db find gain when vod=0
* smallest vds - vdsat over the drain-end devices along the sweep
let margin = 1 + 0*vod
let next = abs(@n.xota.xm1pd_1.nsg13_lv_nmos[vds]) - @n.xota.xm1pd_1.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm4pd.nsg13_lv_nmos[vds]) - @n.xota.xm4pd.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm4nd.nsg13_lv_nmos[vds]) - @n.xota.xm4nd.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm5pd_1.nsg13_lv_nmos[vds]) - @n.xota.xm5pd_1.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm5nd_1.nsg13_lv_nmos[vds]) - @n.xota.xm5nd_1.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xmtd.nsg13_lv_nmos[vds]) - @n.xota.xmtd.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm2pd_1.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2pd_1.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm2nd_1.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2nd_1.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm3pd.nsg13_lv_pmos[vds]) - abs(@n.xota.xm3pd.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xota.xm3nd.nsg13_lv_pmos[vds]) - abs(@n.xota.xm3nd.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
meas dc margin_zero find margin when vod=0
meas dc margin_low find margin when vod=-0.2
meas dc margin_high find margin when vod=0.2
let vds_margin0_mv = margin_zero*1e3
let vds_margin_mv = min(margin_zero, min(margin_low, margin_high))*1e3
print gain_db gain0_db vds_margin_mv vds_margin0_mv
option reltol=1e-4 vntol=1e-6
quit
.endc

.end
