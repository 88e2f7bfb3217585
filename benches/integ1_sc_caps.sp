integ1_sc_caps: capacitors of the extracted integ1_sc
* ============================================================================
* integ1_sc_caps.sp: Cref1, sense-node, DAC and Cint1 capacitance of integ1_sc
* ============================================================================

* ----------------------------------------------------------------------------
* supplies, DAC plates and switch phases
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   vcm  0    {vdd/2}
Vpp0  pp0  platep 0
Vpp1  pp1  platep 0
Vpp2  pp2  platep 0
Vpp3  pp3  platep 0
Vpp4  pp4  platep 0
Vrbp  rbp  platep 0
Vpn0  pn0  platen 0
Vpn1  pn1  platen 0
Vpn2  pn2  platen 0
Vpn3  pn3  platen 0
Vpn4  pn4  platen 0
Vrbn  rbn  platen 0

* Every switch is off until 920 ns, when p2 and p2e close both Cint1
* switches for the Cint1 ramps.
Vp1   p1   0    0
Vp1b  p1b  0    {vdd}
Vrst  rst  0    0
Vrstb rstb 0    {vdd}
Vp2   p2   0    pwl(0 0 920n 0 921n {vdd})
Vp2b  p2b  0    pwl(0 {vdd} 920n {vdd} 921n 0)
Vp2e  p2e  0    pwl(0 0 920n 0 921n {vdd})
Vp2eb p2eb 0    pwl(0 {vdd} 920n {vdd} 921n 0)

.option rshunt=1e12

* ----------------------------------------------------------------------------
* 1 V ramps in 100 ns, one node at a time
* ----------------------------------------------------------------------------
* Each node returns to vcm in 20 ns after its window. The sense nodes are
* held through 0 V sources, which read the charge into them.
Vdp   dacp 0    pwl(0 {vdd/2} 10n {vdd/2} 110n {vdd/2+1} 120n {vdd/2+1} 140n {vdd/2})
Vdn   dacn 0    pwl(0 {vdd/2} 160n {vdd/2} 260n {vdd/2+1} 270n {vdd/2+1} 290n {vdd/2})
Vsp   sp   0    pwl(0 {vdd/2} 310n {vdd/2} 410n {vdd/2+1} 420n {vdd/2+1} 440n {vdd/2})
Vsn   sn   0    pwl(0 {vdd/2} 460n {vdd/2} 560n {vdd/2+1} 570n {vdd/2+1} 590n {vdd/2})
Vplp  platep 0  pwl(0 {vdd/2} 610n {vdd/2} 710n {vdd/2+1} 720n {vdd/2+1} 740n {vdd/2})
Vpln  platen 0  pwl(0 {vdd/2} 760n {vdd/2} 860n {vdd/2+1} 870n {vdd/2+1} 890n {vdd/2})
Vx1n  x1n  0    pwl(0 {vdd/2} 1000n {vdd/2} 1100n {vdd/2+1})
Vx1p  x1p  0    pwl(0 {vdd/2} 1150n {vdd/2} 1250n {vdd/2+1})
Vhp   snsp sp   0
Vhn   snsn sn   0

Xsc   snsp snsn x1p x1n dacp dacn vcm p1 p1b p2 p2b p2e p2eb rst rstb
+     pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn vdd 0 integ1_sc

* ----------------------------------------------------------------------------
* capacitance from the mean current over 30 to 100 % of each ramp
* ----------------------------------------------------------------------------
.control
tran 0.5n 1250n
meas tran qrp avg i(vhp) from=40n to=110n
meas tran qdp avg i(vdp) from=40n to=110n
meas tran qrn avg i(vhn) from=190n to=260n
meas tran qdn avg i(vdn) from=190n to=260n
meas tran qsp avg i(vsp) from=340n to=410n
meas tran qsn avg i(vsn) from=490n to=560n
meas tran qap avg i(vhp) from=640n to=710n
meas tran qan avg i(vhn) from=790n to=860n
meas tran qip avg i(vhp) from=1030n to=1100n
meas tran qxn avg i(vx1n) from=1030n to=1100n
meas tran qin avg i(vhn) from=1180n to=1250n
meas tran qxp avg i(vx1p) from=1180n to=1250n

let cref1p_ff = qrp*1e8
let cref1p_bottom_ff = -qdp*1e8 - cref1p_ff
let cref1n_ff = qrn*1e8
let cref1n_bottom_ff = -qdn*1e8 - cref1n_ff
let csnsp_ff = -qsp*1e8
let csnsn_ff = -qsn*1e8
let carrp_ff = qap*1e8
let carrn_ff = qan*1e8
let cint1p_ff = qip*1e8
let x1n_load_ff = -qxn*1e8 - cint1p_ff
let cint1n_ff = qin*1e8
let x1p_load_ff = -qxp*1e8 - cint1n_ff
let cref1_mismatch_pct = 100*abs(cref1p_ff - cref1n_ff)/39

* The offset DAC's share of C_x less the OTA input, with the sensor's two
* rest capacitances of 0.67 pF and its 1 pF parasitic beside Cref1.
let carr_ff = carrp_ff gt carrn_ff ? carrp_ff : carrn_ff
let ofs_added_pct = 100*carr_ff/(2340 + (cref1p_ff + cref1n_ff)/2)

echo cref1p_ff = $&cref1p_ff
echo cref1n_ff = $&cref1n_ff
echo cref1p_bottom_ff = $&cref1p_bottom_ff
echo cref1n_bottom_ff = $&cref1n_bottom_ff
echo csnsp_ff = $&csnsp_ff
echo csnsn_ff = $&csnsn_ff
echo carrp_ff = $&carrp_ff
echo carrn_ff = $&carrn_ff
echo cint1p_ff = $&cint1p_ff
echo cint1n_ff = $&cint1n_ff
echo x1n_load_ff = $&x1n_load_ff
echo x1p_load_ff = $&x1p_load_ff
echo cref1_mismatch_pct = $&cref1_mismatch_pct
echo ofs_added_pct = $&ofs_added_pct
.endc
.end
