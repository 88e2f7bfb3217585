ota2_ac: ota_fc loop gains inside integ2
* ============================================================================
* ota2_ac.sp: ota_fc gain and loop margins in integ2
* ============================================================================

* ----------------------------------------------------------------------------
* integ2 replica with loop-break sources
* ----------------------------------------------------------------------------
* The switches are held at constant gate levels (s1, s2, s2e). Differential
* injection sits in series with the OTA gates, common-mode injection in series
* with the cmc gate. Both nodes are capacitive on either side of the break, so
* voltage injection alone reads about 1 at high frequency. Each loop is
* therefore run twice, with voltage (dmv, cmv) and with current (dmi, cmi)
* injected at the gate side, and combined by Middlebrook's formula. The
* 1 Gohm resistors give the floating nodes a DC level and act only below a
* few hundred hertz.
.subckt integ2_ac vdd vss s1=0 s2=0 s2e=0 dmv=0 dmi=0 cmv=0 cmi=0

* bench supplies and bias
Vcm    vcm   vss  {vdd/2}
Vx1p   inp   vss  {vdd/2}
Vx1n   inn   vss  {vdd/2}
Vdacp  dacp  vss  0
Vdacn  dacn  vss  {vdd}
Ib     ib    vss  10u
Rb     ib    vss  100meg

* phase levels
Vp1    p1    vss  {s1*vdd}
Vp1b   p1b   vss  {(1-s1)*vdd}
Vp2    p2    vss  {s2*vdd}
Vp2b   p2b   vss  {(1-s2)*vdd}
Vp2e   p2e   vss  {s2e*vdd}
Vp2eb  p2eb  vss  {(1-s2e)*vdd}
Vrst   rst   vss  0
Vrstb  rstb  vss  {vdd}

* capacitors
XCsa   lefta  righta cap_cmim w=11.49u l=11.49u
XCsb   leftb  rightb cap_cmim w=11.49u l=11.49u
XCra   dacp   righta cap_cmim w=2.58u  l=2.58u
XCrb   dacn   rightb cap_cmim w=2.58u  l=2.58u
XCia   sumn   outp   cap_cmim w=16.28u l=16.28u
XCib   sump   outn   cap_cmim w=16.28u l=16.28u

* switches
XSia   lefta  inp    p2  p2b  vdd vss tgate wn=2u wp=4u
XSib   leftb  inn    p2  p2b  vdd vss tgate wn=2u wp=4u
XSla   lefta  vcm    p1  p1b  vdd vss tgate wn=2u wp=4u
XSlb   leftb  vcm    p1  p1b  vdd vss tgate wn=2u wp=4u
XSra   righta vcm    p2e p2eb vdd vss tgate wn=2u wp=4u
XSrb   rightb vcm    p2e p2eb vdd vss tgate wn=2u wp=4u
XSsa   righta sumn   p1  p1b  vdd vss tgate wn=2u wp=4u
XSsb   rightb sump   p1  p1b  vdd vss tgate wn=2u wp=4u
XSqa   sumn   outp   rst rstb vdd vss tgate wn=1u wp=2u
XSqb   sump   outn   rst rstb vdd vss tgate wn=1u wp=2u

* comparator input load, 20 fF
XClp   outp   vss    cap_cmim w=3.6u l=3.6u
XCln   outn   vss    cap_cmim w=3.6u l=3.6u

* loop breaks
Vgp    gatep  sump   dc 0 ac {dmv/2}
Vgn    gaten  sumn   dc 0 ac {dmv/2} 180
Vgc    cmcg   cmc    dc 0 ac {cmv}
Igp    vss    gatep  dc 0 ac {dmi/2}
Ign    vss    gaten  dc 0 ac {dmi/2} 180
Igc    vss    cmcg   dc 0 ac {cmi}

* amplifier and common-mode feedback
XA     gatep gaten outp outn cmcg vbcm ib vdd vss ota_fc
XF     outp outn cmc vcm vbcm p1 p1b p2 p2b rst rstb vdd vss cmfb_sc

* DC paths
* The sensing capacitors leave cmc without a DC level, so a bench source
* holds it where the switched loop would settle (cmc = out CM - vcm + vbcm).
Rfa    sumn   outp   1g
Rfb    sump   outn   1g
Bcm    cmdc   vss    v = {(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)}
Rcm    cmdc   cmc    1g
Rla    lefta  vcm    1g
Rlb    leftb  vcm    1g
Rra    righta vcm    1g
Rrb    rightb vcm    1g
.ends integ2_ac

* ----------------------------------------------------------------------------
* configurations
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}

* differential, p1 integrate and p2 sample
Xd1v   vdd 0  integ2_ac s1=1 dmv=1
Xd1i   vdd 0  integ2_ac s1=1 dmi=1
Xd2v   vdd 0  integ2_ac s2=1 s2e=1 dmv=1
Xd2i   vdd 0  integ2_ac s2=1 s2e=1 dmi=1

* common mode, p1, p2 and the gap
Xc1v   vdd 0  integ2_ac s1=1 cmv=1
Xc1i   vdd 0  integ2_ac s1=1 cmi=1
Xc2v   vdd 0  integ2_ac s2=1 s2e=1 cmv=1
Xc2i   vdd 0  integ2_ac s2=1 s2e=1 cmi=1
Xc0v   vdd 0  integ2_ac cmv=1
Xc0i   vdd 0  integ2_ac cmi=1

* The nodes inside cmfb_sc float between open switches in the gap, and the
* operating point does not converge without a shunt on every node.
.option method=gear reltol=1e-4 rshunt=1e12

.control
op
print v(xd1v.outp) v(xd1v.outn) v(xd1v.cmc) v(xd1v.vbcm) v(xd1v.ib)
ac dec 40 100 10g

* open loop, p1 load
let aol   = (v(xd1v.outp) - v(xd1v.outn)) / (v(xd1v.gatep) - v(xd1v.gaten))
let aoldb = db(aol)
let aolph = 180/pi*cph(aol)
meas ac gain_db find aoldb at=1k
meas ac ugf_hz when aoldb=0
meas ac ph_ol find aolph when aoldb=0
let ugf_mhz = ugf_hz/1e6

* Margins are wrapped into (-180, 180], because the unwrapped phase of the
* extracted OTA's loops can start a turn above the schematic's.
let pm_ol   = 180 + ph_ol - 360*ceil(ph_ol/360)

* differential loops
let tv   = -(v(xd1v.sump) - v(xd1v.sumn)) / (v(xd1v.gatep) - v(xd1v.gaten))
let ia   = i(v.xd1i.vgp) - i(v.xd1i.vgn)
let ti   = ia / (1 - ia)
let t1   = (tv*ti - 1) / (tv + ti + 2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac fc_p1 when t1db=0
meas ac ph_p1 find t1ph when t1db=0

let tv   = -(v(xd2v.sump) - v(xd2v.sumn)) / (v(xd2v.gatep) - v(xd2v.gaten))
let ia   = i(v.xd2i.vgp) - i(v.xd2i.vgn)
let ti   = ia / (1 - ia)
let t2   = (tv*ti - 1) / (tv + ti + 2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac fc_p2 when t2db=0
meas ac ph_p2 find t2ph when t2db=0

let pm_p1 = 180 + ph_p1 - 360*ceil(ph_p1/360)
let pm_p2 = 180 + ph_p2 - 360*ceil(ph_p2/360)

* common-mode loops
let tv   = -v(xc1v.cmc) / v(xc1v.cmcg)
let ia   = i(v.xc1i.vgc)
let ti   = ia / (1 - ia)
let c1   = (tv*ti - 1) / (tv + ti + 2)
let c1db = db(c1)
let c1ph = 180/pi*cph(c1)
meas ac fcm_p1 when c1db=0
meas ac phcm_p1 find c1ph when c1db=0

let tv   = -v(xc2v.cmc) / v(xc2v.cmcg)
let ia   = i(v.xc2i.vgc)
let ti   = ia / (1 - ia)
let c2   = (tv*ti - 1) / (tv + ti + 2)
let c2db = db(c2)
let c2ph = 180/pi*cph(c2)
meas ac fcm_p2 when c2db=0
meas ac phcm_p2 find c2ph when c2db=0

let tv   = -v(xc0v.cmc) / v(xc0v.cmcg)
let ia   = i(v.xc0i.vgc)
let ti   = ia / (1 - ia)
let c0   = (tv*ti - 1) / (tv + ti + 2)
let c0db = db(c0)
let c0ph = 180/pi*cph(c0)
meas ac fcm_gap when c0db=0
meas ac phcm_gap find c0ph when c0db=0

let cmpm_p1  = 180 + phcm_p1 - 360*ceil(phcm_p1/360)
let cmpm_p2  = 180 + phcm_p2 - 360*ceil(phcm_p2/360)
let cmpm_gap = 180 + phcm_gap - 360*ceil(phcm_gap/360)

print pm_ol pm_p1 pm_p2 fc_p1 fc_p2
print cmpm_p1 cmpm_p2 cmpm_gap fcm_p1 fcm_p2 fcm_gap

* figures
compose pm_all values $&pm_ol $&pm_p1 $&pm_p2
compose cm_all values $&cmpm_p1 $&cmpm_p2 $&cmpm_gap
let pm_deg    = vecmin(pm_all)
let cm_pm_deg = vecmin(cm_all)
print gain_db ugf_mhz pm_deg cm_pm_deg
.endc
.end
