ota_ac: OTA1 DC gain and loop gains in the first integrator, both phase states
* ============================================================================
* ota_ac.sp  OTA1 gain and phase margins, integration and hold
* ============================================================================

* One copy of the first integrator per phase state, phases static, each
* with its own bias cell and sources so that no AC current couples them.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

VDD          vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Integration state (phi2 high, q = 1), suffix i
* ----------------------------------------------------------------------------

VCMi         vcmo_si  0        0.6
VCMIi        vcmi_si  0        0.75
VREFPi       refp_si  0        0.9
VREFNi       refn_si  0        0.3
VHIi         hi_si    0        {vdd}
VLOi         lo_si    0        0
RVCMi        vcmo_si  vcmoi    100
RVCMIi       vcmi_si  vcmii    100
RREFPi       refp_si  refpi    100
RREFNi       refn_si  refni    100
RHIi         hi_si    hii      50
RLOi         lo_si    loi      50
VINi         vin_si   0        0.6
RINPi        vin_si   vinpi    100
RINNi        vin_si   vinni    100

XBIASi       iotai    iotbi    vdd      0        sd2_bias
XDIODEi      iotbi    iotbi    0        0        sg13_lv_nmos w=2u l=0.13u m=4  $ stands for OTA2's bias input
XOTAi        sni      spi      opi      oni      iotai    loi      hii      hii      loi      vdd      0        sd2_ota

* loop opened at the OTA output pins (differential) and at cmg (common mode)
VTPi         opi      xpi      dc 0 ac 0
VTNi         oni      xni      dc 0 ac 0
ITPi         0        opi      dc 0 ac 0
ITNi         0        oni      dc 0 ac 0
IFVi         xotai.cmg xotai.cmfb dc 0 ac 0
IFIi         0        xotai.cmg dc 0 ac 0
XRREFi       rrefi    0        0        rppd w=1u l=1u b=0
IRREFi       0        rrefi    dc 0 ac 1

* first integrator, side p
XS1Pi        vinpi    bpi      loi      hii      vdd      0        sd2_sw_sig
XS2Pi        tpi      vcmii    loi      hii      vdd      0        sd2_sw_sum
XS3Pi        tpi      spi      hii      loi      vdd      0        sd2_sw_sum
XS4PPi       bpi      refpi    loi      vdd      sd2_sw_refp
XS4PNi       bpi      refni    loi      0        sd2_sw_refn
XCS1Pi       tpi      bpi      cap_cmim w=7u l=7u m=4
XCI1Pi       spi      xpi      cap_cmim w=7u l=7u m=48
* second integrator input, side p
XS1PBi       xpi      cpi      loi      hii      vdd      0        sd2_sw_sig
XS5PBi       cpi      vcmoi    hii      loi      vdd      0        sd2_sw_sig
XCS2Pi       upi      cpi      cap_cmim w=7u l=7u m=6
XS2PBi       upi      vcmii    loi      hii      vdd      0        sd2_sw_sum
XS3PBi       upi      wpi      hii      loi      vdd      0        sd2_sw_sum
* wire loads, side p
XWSPI        spi      0        cparasitic c=10f
XWTPI        tpi      0        cparasitic c=5f
XWBPI        bpi      0        cparasitic c=8f
XWXPI        xpi      0        cparasitic c=20f
XWCPI        cpi      0        cparasitic c=8f
XWUPI        upi      0        cparasitic c=8f
XWWPI        wpi      0        cparasitic c=10f

* first integrator, side n
XS1Ni        vinni    bni      loi      hii      vdd      0        sd2_sw_sig
XS2Ni        tni      vcmii    loi      hii      vdd      0        sd2_sw_sum
XS3Ni        tni      sni      hii      loi      vdd      0        sd2_sw_sum
XS4NNi       bni      refni    hii      0        sd2_sw_refn
XS4NPi       bni      refpi    hii      vdd      sd2_sw_refp
XCS1Ni       tni      bni      cap_cmim w=7u l=7u m=4
XCI1Ni       sni      xni      cap_cmim w=7u l=7u m=48
* second integrator input, side n
XS1NBi       xni      cni      loi      hii      vdd      0        sd2_sw_sig
XS5NBi       cni      vcmoi    hii      loi      vdd      0        sd2_sw_sig
XCS2Ni       uni      cni      cap_cmim w=7u l=7u m=6
XS2NBi       uni      vcmii    loi      hii      vdd      0        sd2_sw_sum
XS3NBi       uni      wni      hii      loi      vdd      0        sd2_sw_sum
* wire loads, side n
XWSNI        sni      0        cparasitic c=10f
XWTNI        tni      0        cparasitic c=5f
XWBNI        bni      0        cparasitic c=8f
XWXNI        xni      0        cparasitic c=20f
XWCNI        cni      0        cparasitic c=8f
XWUNI        uni      0        cparasitic c=8f
XWWNI        wni      0        cparasitic c=10f

* operating point fixtures, shorts at DC and open above a few hertz
LFSPI        spi      vcmii    1e9
LFSNI        sni      vcmii    1e9
LFWPI        wpi      vcmii    1e9
LFWNI        wni      vcmii    1e9
ECMi         cmfxi    0        vol='v(xotai.vbr) + (v(opi) + v(oni))/2 - v(xotai.vcmo)'
LCMi         cmfxi    xotai.cmfb 1e9

* ----------------------------------------------------------------------------
* Hold state (phi1 high), suffix h
* ----------------------------------------------------------------------------

VCMh         vcmo_sh  0        0.6
VCMIh        vcmi_sh  0        0.75
VREFPh       refp_sh  0        0.9
VREFNh       refn_sh  0        0.3
VHIh         hi_sh    0        {vdd}
VLOh         lo_sh    0        0
RVCMh        vcmo_sh  vcmoh    100
RVCMIh       vcmi_sh  vcmih    100
RREFPh       refp_sh  refph    100
RREFNh       refn_sh  refnh    100
RHIh         hi_sh    hih      50
RLOh         lo_sh    loh      50
VINh         vin_sh   0        0.6
RINPh        vin_sh   vinph    100
RINNh        vin_sh   vinnh    100

XBIASh       iotah    iotbh    vdd      0        sd2_bias
XDIODEh      iotbh    iotbh    0        0        sg13_lv_nmos w=2u l=0.13u m=4  $ stands for OTA2's bias input
XOTAh        snh      sph      oph      onh      iotah    hih      loh      loh      hih      vdd      0        sd2_ota

* loop opened at the OTA output pins (differential) and at cmg (common mode)
VTPh         oph      xph      dc 0 ac 0
VTNh         onh      xnh      dc 0 ac 0
ITPh         0        oph      dc 0 ac 0
ITNh         0        onh      dc 0 ac 0
IFVh         xotah.cmg xotah.cmfb dc 0 ac 0
IFIh         0        xotah.cmg dc 0 ac 0
XRREFh       rrefh    0        0        rppd w=1u l=1u b=0
IRREFh       0        rrefh    dc 0 ac 1

* first integrator, side p
XS1Ph        vinph    bph      hih      loh      vdd      0        sd2_sw_sig
XS2Ph        tph      vcmih    hih      loh      vdd      0        sd2_sw_sum
XS3Ph        tph      sph      loh      hih      vdd      0        sd2_sw_sum
XS4PPh       bph      refph    hih      vdd      sd2_sw_refp
XS4PNh       bph      refnh    loh      0        sd2_sw_refn
XCS1Ph       tph      bph      cap_cmim w=7u l=7u m=4
XCI1Ph       sph      xph      cap_cmim w=7u l=7u m=48
* second integrator input, side p
XS1PBh       xph      cph      hih      loh      vdd      0        sd2_sw_sig
XS5PBh       cph      vcmoh    loh      hih      vdd      0        sd2_sw_sig
XCS2Ph       uph      cph      cap_cmim w=7u l=7u m=6
XS2PBh       uph      vcmih    hih      loh      vdd      0        sd2_sw_sum
XS3PBh       uph      wph      loh      hih      vdd      0        sd2_sw_sum
* wire loads, side p
XWSPH        sph      0        cparasitic c=10f
XWTPH        tph      0        cparasitic c=5f
XWBPH        bph      0        cparasitic c=8f
XWXPH        xph      0        cparasitic c=20f
XWCPH        cph      0        cparasitic c=8f
XWUPH        uph      0        cparasitic c=8f
XWWPH        wph      0        cparasitic c=10f

* first integrator, side n
XS1Nh        vinnh    bnh      hih      loh      vdd      0        sd2_sw_sig
XS2Nh        tnh      vcmih    hih      loh      vdd      0        sd2_sw_sum
XS3Nh        tnh      snh      loh      hih      vdd      0        sd2_sw_sum
XS4NNh       bnh      refnh    loh      0        sd2_sw_refn
XS4NPh       bnh      refph    hih      vdd      sd2_sw_refp
XCS1Nh       tnh      bnh      cap_cmim w=7u l=7u m=4
XCI1Nh       snh      xnh      cap_cmim w=7u l=7u m=48
* second integrator input, side n
XS1NBh       xnh      cnh      hih      loh      vdd      0        sd2_sw_sig
XS5NBh       cnh      vcmoh    loh      hih      vdd      0        sd2_sw_sig
XCS2Nh       unh      cnh      cap_cmim w=7u l=7u m=6
XS2NBh       unh      vcmih    hih      loh      vdd      0        sd2_sw_sum
XS3NBh       unh      wnh      loh      hih      vdd      0        sd2_sw_sum
* wire loads, side n
XWSNH        snh      0        cparasitic c=10f
XWTNH        tnh      0        cparasitic c=5f
XWBNH        bnh      0        cparasitic c=8f
XWXNH        xnh      0        cparasitic c=20f
XWCNH        cnh      0        cparasitic c=8f
XWUNH        unh      0        cparasitic c=8f
XWWNH        wnh      0        cparasitic c=10f

* operating point fixtures, shorts at DC and open above a few hertz
LFSPH        sph      vcmih    1e9
LFSNH        snh      vcmih    1e9
LFWPH        wph      vcmih    1e9
LFWNH        wnh      vcmih    1e9
ECMh         cmfxh    0        vol='v(xotah.vbr) + (v(oph) + v(onh))/2 - v(xotah.vcmo)'
LCMh         cmfxh    xotah.cmfb 1e9

* ----------------------------------------------------------------------------
* Open-loop copy for the DC gain over the swing, suffix g
* ----------------------------------------------------------------------------

* A servo drives the input so that the differential output follows vset,
* and the gain is the slope vod/vid along the sweep. VOFFg moves the output
* common mode of the fixture by the clocked CMFB's tolerance.

VCMIg        vcmi_sg  0        0.75
RVCMIg       vcmi_sg  vcmig    100
VHIg         hi_sg    0        {vdd}
VLOg         lo_sg    0        0
RHIg         hi_sg    hig      50
RLOg         lo_sg    log      50
VSETg        setg     0        0
VOFFg        offg     0        0
EIPg         inpg     vcmig    vol='(v(setg) - v(opg) + v(ong))/2'
EINg         inng     vcmig    vol='-(v(setg) - v(opg) + v(ong))/2'
XBIASg       iotag    iotbg    vdd      0        sd2_bias
XDIODEg      iotbg    iotbg    0        0        sg13_lv_nmos w=2u l=0.13u m=4
XOTAg        inpg     inng     opg      ong      iotag    log      hig      hig      log      vdd      0        sd2_ota
ECMg         cmfxg    0        vol='v(xotag.vbr) + (v(opg) + v(ong))/2 - v(xotag.vcmo) - v(offg)'
LCMg         cmfxg    xotag.cmfb 1e9

* ----------------------------------------------------------------------------
* Gain, then loop gains by double injection
* ----------------------------------------------------------------------------

* Each loop is opened with a series voltage and a shunt current injection
* (Tian's method). The common-mode loop is opened across the gate resistor
* XRG of the OTA by a floating current source. XRREF, a copy of XRG, gives
* its resistance at the corner.

.control

* differential loop
alter @vtpi[acmag]=1
alter @vtni[acmag]=1
alter @vtni[acphase]=180
alter @vtph[acmag]=1
alter @vtnh[acmag]=1
alter @vtnh[acphase]=180
ac dec 40 1e3 1e10
alter @vtpi[acmag]=0
alter @vtni[acmag]=0
alter @vtph[acmag]=0
alter @vtnh[acmag]=0
alter @itpi[acmag]=1
alter @itni[acmag]=1
alter @itni[acphase]=180
alter @itph[acmag]=1
alter @itnh[acmag]=1
alter @itnh[acphase]=180
ac dec 40 1e3 1e10
alter @itpi[acmag]=0
alter @itni[acmag]=0
alter @itph[acmag]=0
alter @itnh[acmag]=0

* common-mode loop
alter @ifvi[acmag]=1
alter @ifvh[acmag]=1
ac dec 40 1e3 1e10
alter @ifvi[acmag]=0
alter @ifvh[acmag]=0
alter @ifii[acmag]=1
alter @ifih[acmag]=1
ac dec 40 1e3 1e10

let tdi = -1/(1 - 1/(2*(ac1.vtpi#branch*ac2.v(opi) - ac1.v(opi)*ac2.vtpi#branch) + ac1.v(opi) + ac2.vtpi#branch))
let ri = real(v(rrefi))
let vxvi = (ac3.v(xotai.cmg) + ri)/ri
let ixvi = ((ac3.v(xotai.cmfb) - ac3.v(xotai.cmg))/ri - 1)/ri
let ixii = 1 + (ac4.v(xotai.cmfb) - ac4.v(xotai.cmg))/ri
let tci = -1/(1 - 1/(2*(ixvi*ac4.v(xotai.cmg) - vxvi*ixii) + vxvi + ixii))
let pdi = 180 + cph(tdi)*180/pi
let pci = 180 + cph(tci)*180/pi
let tdh = -1/(1 - 1/(2*(ac1.vtph#branch*ac2.v(oph) - ac1.v(oph)*ac2.vtph#branch) + ac1.v(oph) + ac2.vtph#branch))
let rh = real(v(rrefh))
let vxvh = (ac3.v(xotah.cmg) + rh)/rh
let ixvh = ((ac3.v(xotah.cmfb) - ac3.v(xotah.cmg))/rh - 1)/rh
let ixih = 1 + (ac4.v(xotah.cmfb) - ac4.v(xotah.cmg))/rh
let tch = -1/(1 - 1/(2*(ixvh*ac4.v(xotah.cmg) - vxvh*ixih) + vxvh + ixih))
let pdh = 180 + cph(tdh)*180/pi
let pch = 180 + cph(tch)*180/pi

meas ac fu_int when vdb(tdi)=0 fall=1
meas ac pm_int_deg find pdi at=fu_int
meas ac fc_int when vdb(tci)=0 fall=1
meas ac cm_pm_int_deg find pci at=fc_int
meas ac fu_hold when vdb(tdh)=0 fall=1
meas ac pm_hold_deg find pdh at=fu_hold
meas ac fc_hold when vdb(tch)=0 fall=1
meas ac cm_pm_hold_deg find pch at=fc_hold
let pm_deg = min(pm_int_deg, pm_hold_deg)
let cm_pm_deg = min(cm_pm_int_deg, cm_pm_hold_deg)
let ugf_mhz = fu_int/1e6
let ugf_hold_mhz = fu_hold/1e6
print pm_deg cm_pm_deg ugf_mhz ugf_hold_mhz

* For the datasheet (sd2/datasheet.py), after every figure above:
* loop_gain.txt in the run's folder, the differential loop gains (complex)
* and their phases of both states; then one operating point, whose supply
* current over the deck's three equal copies is idd_ua, the DC current of
* one copy: OTA1, its bias legs and CMFB, and its bias cell.
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tdi tdh pdi pdh
* gain over the swing, output common mode at its target and 25 mV off
save v(opg) v(ong) v(inpg) v(inng)
+ @n.xotag.xm1pd_1.nsg13_lv_nmos[vds] @n.xotag.xm1pd_1.nsg13_lv_nmos[vdss]
+ @n.xotag.xm2pd_1.nsg13_lv_pmos[vds] @n.xotag.xm2pd_1.nsg13_lv_pmos[vdss]
+ @n.xotag.xm2nd_1.nsg13_lv_pmos[vds] @n.xotag.xm2nd_1.nsg13_lv_pmos[vdss]
+ @n.xotag.xm3pd.nsg13_lv_pmos[vds] @n.xotag.xm3pd.nsg13_lv_pmos[vdss]
+ @n.xotag.xm3nd.nsg13_lv_pmos[vds] @n.xotag.xm3nd.nsg13_lv_pmos[vdss]
+ @n.xotag.xm4pd.nsg13_lv_nmos[vds] @n.xotag.xm4pd.nsg13_lv_nmos[vdss]
+ @n.xotag.xm4nd.nsg13_lv_nmos[vds] @n.xotag.xm4nd.nsg13_lv_nmos[vdss]
+ @n.xotag.xm5pd_1.nsg13_lv_nmos[vds] @n.xotag.xm5pd_1.nsg13_lv_nmos[vdss]
+ @n.xotag.xm5nd_1.nsg13_lv_nmos[vds] @n.xotag.xm5nd_1.nsg13_lv_nmos[vdss]
+ @n.xotag.xmtd.nsg13_lv_nmos[vds] @n.xotag.xmtd.nsg13_lv_nmos[vdss]
option reltol=1e-6 vntol=1e-9
set lowest = 1000
foreach offset -0.025 0.025 0
  alter voffg dc=$offset
  dc vsetg -0.26 0.26 0.005
  let vod = v(opg) - v(ong)
  let gain = db(deriv(vod)/deriv(v(inpg) - v(inng)))
  let inside = abs(vod) le 0.2
  let lowest_here = min($lowest, vecmin(gain*inside + 1000*(1 - inside)))
  set lowest = "$&lowest_here"
end
let gain_db = $lowest

* zero-swing gain and drain-source margins at the target common mode, the last sweep
meas dc gain0_db find gain when vod=0
* smallest vds - vdsat over the drain-end devices along the sweep
let margin = 1 + 0*vod
let next = abs(@n.xotag.xm1pd_1.nsg13_lv_nmos[vds]) - @n.xotag.xm1pd_1.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm4pd.nsg13_lv_nmos[vds]) - @n.xotag.xm4pd.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm4nd.nsg13_lv_nmos[vds]) - @n.xotag.xm4nd.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm5pd_1.nsg13_lv_nmos[vds]) - @n.xotag.xm5pd_1.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm5nd_1.nsg13_lv_nmos[vds]) - @n.xotag.xm5nd_1.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xmtd.nsg13_lv_nmos[vds]) - @n.xotag.xmtd.nsg13_lv_nmos[vdss]
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm2pd_1.nsg13_lv_pmos[vds]) - abs(@n.xotag.xm2pd_1.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm2nd_1.nsg13_lv_pmos[vds]) - abs(@n.xotag.xm2nd_1.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm3pd.nsg13_lv_pmos[vds]) - abs(@n.xotag.xm3pd.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
let next = abs(@n.xotag.xm3nd.nsg13_lv_pmos[vds]) - abs(@n.xotag.xm3nd.nsg13_lv_pmos[vdss])
let margin = (margin lt next)*margin + (margin ge next)*next
meas dc margin_zero find margin when vod=0
meas dc margin_low find margin when vod=-0.2
meas dc margin_high find margin when vod=0.2
let vds_margin0_mv = margin_zero*1e3
let vds_margin_mv = min(margin_zero, min(margin_low, margin_high))*1e3
print gain_db gain0_db vds_margin_mv vds_margin0_mv
option reltol=1e-4 vntol=1e-6
delete all

op
let idd_ua = -i(vdd)/3*1e6
print idd_ua
quit
.endc

.end
