ota_noise: OTA1 input-referred noise from .noise
* ============================================================================
* ota_noise.sp  OTA1 input-referred noise, 1 kHz and in band
* ============================================================================

* The modulator is clocked, and ngspice has no periodic noise analysis, so
* these figures are an estimate from .noise of the OTA alone with static
* phases (phi2 high). The 100 ohm bench resistors on the inputs are left in.

* ----------------------------------------------------------------------------
* Supply, common modes, phases
* ----------------------------------------------------------------------------

VDD          vdd      0        {vdd}
VCM          vcm_s    0        0.6
VCMI         vcmi_s   0        0.75
RVCM         vcm_s    vcm      100
RVCMI        vcmi_s   vcmi     100
VHI          hi_s     0        {vdd}
VLO          lo_s     0        0
RHI          hi_s     hi       50
RLO          lo_s     lo       50

* ----------------------------------------------------------------------------
* OTA1 with its bias, open loop
* ----------------------------------------------------------------------------

VIN          inp_s    vcmi     dc 0 ac 1
RINP         inp_s    inp      100
RINN         vcmi     inn      100
XBIAS        iota     iotb     vdd      0        sd2_bias
XDIODE       iotb     iotb     0        0        sg13_lv_nmos w=2u l=0.13u m=4  $ stands for OTA2's bias input
XOTA         inp      inn      outp     outn     iota     lo       hi       hi       lo       vdd      0        sd2_ota
XCLP         outp     vcm      cap_cmim w=7u l=7u m=6
XCLN         outn     vcm      cap_cmim w=7u l=7u m=6
XWOP         outp     0        cparasitic c=20f
XWON         outn     0        cparasitic c=20f

* CMFB operating point fixture, a short at DC and open in the analysis band
ECM          cmfx     0        vol='v(xota.vbr) + (v(outp) + v(outn))/2 - v(xota.vcmo)'
LCM          cmfx     xota.cmfb 1e9

* ----------------------------------------------------------------------------
* Noise at 1 kHz and over the signal band
* ----------------------------------------------------------------------------

.control
noise v(outp,outn) vin lin 1 1e3 1e3
let vn_1k_nv = inoise_spectrum*1e9
print vn_1k_nv
noise v(outp,outn) vin dec 40 500 107.8k
let vn_band_uv = inoise_total*1e6
print vn_band_uv
quit
.endc

.end
