ota2_cin: ota_fc input capacitance with the outputs at AC ground
* ============================================================================
* ota2_cin.sp: ota_fc input capacitance for the model
* ============================================================================
* In integ2 the OTA2 outputs are held by Ci2 and the comparator load while
* charge shares onto the summing nodes, so the input is read with both
* outputs at AC ground and no Miller gain.

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   vcm  0    {vdd/2}
Ib    ib   0    10u

* Some extracted nodes find no operating point without a 1 Tohm shunt.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* OTA, DC loops and AC drive
* ----------------------------------------------------------------------------
Xota  inp  inn  outp outn cmc vbcm ib vdd 0 ota_fc

* The differential loop closes through 1 Gohm for the operating point only.
* The 1 F couplings drive the inputs and ground the outputs above 1 nHz.
Rfp   outn inp  1G
Rfn   outp inn  1G
Cdp   dp   inp  1
Cdn   dn   inn  1
Vdp   dp   vcm  dc 0 ac 0.5
Vdn   dn   vcm  dc 0 ac 0.5 180
Cop   outp vcm  1
Con   outn vcm  1

* Raising cmc lowers the output common mode, so the behavioural loop holds
* it at vdd/2 with a gain of 20 of that sense.
Bcm   cmc  0    v=v(vbcm)+20*((v(outp)+v(outn))/2-v(vcm))

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
.control
op
let cm_error = abs((v(outp)+v(outn))/2-v(vcm))
set cm_error = $&cm_error
ac lin 1 1meg 1meg
let cin = imag(-i(vdp)/v(inp))/(2*pi*1e6)
let cin_ff = 1e15*real(cin)
* no figure when the outputs are not at the common mode
if $cm_error lt 0.05
  echo cin_ff = $&cin_ff
end
.endc
.end
