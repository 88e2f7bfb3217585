Enacel first-integrator sampled noise, auto-zero and integrating phases
* ============================================================================
* noise.sp: .noise of integ1 in its p1 and p2 configurations
* ============================================================================
* Two copies of integ1, one held in p1 and one in p2. The noise integrated at
* the sense nodes (p1) and at x1 (p2) is what each phase leaves sampled.
.include spice/integ1.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply, bias and phase levels
* ----------------------------------------------------------------------------
Vsup   vdd  0  {vdd}
Irefa  vdd  irefa 10u
Irefb  vdd  irefb 10u
Xbiasa irefa vcma ib1a ib2a lo hi vdd 0 bias
Xbiasb irefb vcmb ib1b ib2b lo hi vdd 0 bias
Rib2a  ib2a vdd 100k noisy=0
Rib2b  ib2b vdd 100k noisy=0
Vhi    hi   0  {vdd}
Vlo    lo   0  0
Vnin   nin  0  dc 0 ac 1
Rnin   nin  0  1k noisy=0

* ----------------------------------------------------------------------------
* p1 copy: auto-zero, EXP low and EXN high
* ----------------------------------------------------------------------------
Xia    snap snan xap xan lo hi vcma ib1a hi lo lo hi lo hi lo hi
+      lo lo lo lo lo lo vdd 0 integ1
Xsa    lo hi snap snan sensor

* ----------------------------------------------------------------------------
* p2 copy: integrating, EXP high and EXN low
* ----------------------------------------------------------------------------
* The 1 Gohm resistors only set the floating virtual grounds at DC and are
* noiseless, so they add nothing to the integrated figure.
Xib    snbp snbn xbp xbn hi lo vcmb ib1b lo hi hi lo hi lo lo hi
+      lo lo lo lo lo lo vdd 0 integ1
Xsb    hi lo snbp snbn sensor

* ----------------------------------------------------------------------------
* common-mode level at DC
* ----------------------------------------------------------------------------
* The switched-capacitor CMFB has no DC path, so each cmc gets its level
* through 1 Gohm from a copy of the CM loop, out of the loop above 1 kHz. The
* copy holds the output common mode at the settled level of the real CMFB in
* that phase when the caller gives it, and at vcm otherwise.
.param cm_target_p1 = 0
.param cm_target_p2 = 0
Bcma   cmda 0 v=v(xia.vbcm)+20*(v(xap)+v(xan)-2*({cm_target_p1} > 0 ? {cm_target_p1} : v(vcma)))
Rcma   cmda xia.cmc 1g noisy=0
Bcmb   cmdb 0 v=v(xib.vbcm)+20*(v(xbp)+v(xbn)-2*({cm_target_p2} > 0 ? {cm_target_p2} : v(vcmb)))
Rcmb   cmdb xib.cmc 1g noisy=0
Rfbp   xbn  snbp 1g noisy=0
Rfbn   xbp  snbn 1g noisy=0

.option rshunt=1e12

.control
op
let cm_out_p1_v = (v(xap)+v(xan))/2
let cmc_p1_v = v(xia.cmc)
let cm_out_p2_v = (v(xbp)+v(xbn))/2
let cmc_p2_v = v(xib.cmc)
print cm_out_p1_v cmc_p1_v cm_out_p2_v cmc_p2_v
noise v(snap,snan) Vnin dec 20 100k 10g
setplot noise2
let vn_p1_uv = onoise_total*1e6
print vn_p1_uv
noise v(xbp,xbn) Vnin dec 20 100k 10g
setplot noise4
let vn_p2_uv = onoise_total*1e6
print vn_p2_uv
.endc
.end
