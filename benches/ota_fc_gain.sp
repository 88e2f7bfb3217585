ota_fc_gain: open-loop DC gain of ota_fc
* ============================================================================
* ota_fc_gain.sp: ota_fc open-loop gain with an ideal CM loop
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   vcm  0    {vdd/2}
Iib   ib   0    10u

* ----------------------------------------------------------------------------
* OTA and loops
* ----------------------------------------------------------------------------
Xota  inp  inn  outp outn cmc vbcm ib vdd 0 ota_fc

* The differential loop is closed through 1 Gohm for the operating point
* only. The 1 F couplings open it above 1 nHz.
Rfp   outn inp  1G
Rfn   outp inn  1G
Cdp   dp   inp  1
Cdn   dn   inn  1
Vdp   dp   vcm  dc 0 ac 0.5
Vdn   dn   vcm  dc 0 ac 0.5 180

* Behavioural CM loop with a gain of 20 from the output common mode to the
* sink gates, so the outputs sit at vdd/2 without a CMFB circuit.
Bcm   cmc  0    v=v(vbcm)+20*((v(outp)+v(outn))/2-v(vcm))

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
.control
op
let cm_error = abs((v(outp)+v(outn))/2-v(vcm))
set cm_error = $&cm_error
ac dec 10 1 1g
let a_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain = a_db[0]
* no figure when the outputs are not at the common mode
if $cm_error lt 0.05
  echo gain_db = $&gain
end
.endc
.end
