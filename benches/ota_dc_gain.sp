ota_dc_gain: OTA1 DC gain, open loop
* ============================================================================
* ota_dc_gain.sp  OTA1 DC gain on its own, 10 uA bias
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, common modes, bias current
* ----------------------------------------------------------------------------

VDD   vdd     0       {vdd}
VSS   vss     0       0
VVCM  vcm_s   0       0.6
VVCMI vcmi    0       0.75
VHI   hi      0       {vdd}
VLO   lo      0       0
RVCM  vcm_s   vcm     100
IB    vdd     ibias   10u

* ----------------------------------------------------------------------------
* OTA with its integrator capacitors as feedback
* ----------------------------------------------------------------------------

* The inputs are fed from the common mode through 330 ohm, so at 10 Hz the
* 1.8 pF feedback capacitors close no loop.
VDP   dinp    vcmi    dc 0 ac 0.5
VDN   dinn    vcmi    dc 0 ac -0.5
XRIP  dinp    inp     vss     rppd w=1u l=1u b=0
XRIN  dinn    inn     vss     rppd w=1u l=1u b=0
XOTA  inp     inn     outp    outn    vcm     ibias   lo      hi      hi      lo      vdd     vss     sd2_ota
XCFP  outp    inn     cap_cmim w=7u l=7u m=24
XCFN  outn    inp     cap_cmim w=7u l=7u m=24

* The clocked CMFB holds cmfb at vbr + (outp + outn)/2 - vcm. With the
* phases static that node floats, so a fixture sets it at DC only.
ECM   cmfx    0       vol='v(xota.vbr) + (v(outp) + v(outn))/2 - v(vcm)'
LCM   cmfx    xota.cmfb 1e9

* ----------------------------------------------------------------------------
* Gain from the differential input to half the differential output
* ----------------------------------------------------------------------------

* The fixture's inductor and the wiring capacitance of cmfb resonate near
* 10 Hz, and the extracted halves are not loaded alike, so one output alone
* carries a common mode. Half the differential output is the single-ended
* gain of ota_ac without it.

.control
ac dec 10 1 100
let half = (v(outp) - v(outn))/2
meas ac gain_db find vdb(half) at=10
quit
.endc

.end
