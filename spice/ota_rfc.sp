* ============================================================================
* ota_rfc.sp: recycling folded cascode with feed-forward path
* ============================================================================
* After 'Capacitive CMOS Readouts for High Performance MEMS Accelerometers'
* (Sonmez, METU thesis, 2011), section 4.1.1. The quadruplet runs at IB/4 =
* 12.5 uA a device and the K = 3 mirrors give Gm = (1+K) gm3, with (K-1) IB/4
* = 25 uA in each output branch.
*
* The feed-forward pair XM17 and XM18 drives the outputs through cascodes of
* its own, bypassing the mirror and folding nodes, and its tail is the CMFB
* device. Long mirrors put the mirror pole near the loop crossovers, and the
* zero that the path adds just above that pole holds the margin that this
* costs.
* fip and fin are the path's gates, tied to inp and inn in integ1, so that a
* bench can hold them at the input common mode with every bias unchanged.
.subckt ota_rfc inp inn fip fin outp outn cmc vbcm ib vdd vss

* ----------------------------------------------------------------------------
* Bias from the 20 uA sunk at ib
* ----------------------------------------------------------------------------
XMb0  ib   ib   vdd  vdd  sg13_hv_pmos w=10u  l=2u    $ long for mirror accuracy
XMb1  vbn  ib   vdd  vdd  sg13_hv_pmos w=5u   l=2u    $ 10 uA
XMb2  vbn  vbn  vss  vss  sg13_hv_nmos w=2u   l=1u    $ tail reference
XMb3  vbnc ib   vdd  vdd  sg13_hv_pmos w=5u   l=2u    $ 10 uA into the level shift
XMb4  vbnc vbnc ffs  vss  sg13_hv_nmos w=1u   l=1.5u  $ about 0.3 V of Vds for the path pair
XMb5  vbcm ib   vdd  vdd  sg13_hv_pmos w=5u   l=2u    $ 10 uA
XMb6  vbcm vbcm vss  vss  sg13_hv_nmos w=2u   l=1u    $ path tail replica at 1/6
XMb7  vbpc vbn  vss  vss  sg13_hv_nmos w=2u   l=1u    $ 10 uA
XMb8  vbpc vbpc vdd  vdd  sg13_hv_pmos w=1.8u l=2u    $ weak diode, VDD - 1.55 V

* ----------------------------------------------------------------------------
* Tail and input quadruplet
* ----------------------------------------------------------------------------
XMt   tail vbn  vss  vss  sg13_hv_nmos w=11u  l=1u    $ 50 uA
XM3   fn   inp  tail vss  sg13_hv_nmos w=8u   l=0.5u  $ gm/Id near 14
XM4   dp   inp  tail vss  sg13_hv_nmos w=8u   l=0.5u
XM5   dn   inn  tail vss  sg13_hv_nmos w=8u   l=0.5u
XM6   fp   inn  tail vss  sg13_hv_nmos w=8u   l=0.5u

* ----------------------------------------------------------------------------
* Recycling mirrors, K = 3
* ----------------------------------------------------------------------------
* The K devices are separate instances, so each draws its own mismatch for
* the common-centroid layout.
XM7   dp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u  $ long: mirror pole near crossover, low noise
XM8a  fp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u
XM8b  fp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u
XM8c  fp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u
XM9   dn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u
XM10a fn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u
XM10b fn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u
XM10c fn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=2.5u

* ----------------------------------------------------------------------------
* PMOS output cascodes
* ----------------------------------------------------------------------------
XM11  outp vbpc fp   vdd  sg13_hv_pmos w=20u  l=0.5u
XM12  outn vbpc fn   vdd  sg13_hv_pmos w=20u  l=0.5u

* ----------------------------------------------------------------------------
* Feed-forward path and common-mode control
* ----------------------------------------------------------------------------
* The path takes the whole output-branch current, so alpha = gm17 / Gm is
* about 0.5 at no extra supply current. vbnc rides on ffs, so the pair keeps
* its Vds as the input common mode follows VDD/2 over the corners.
XM13  outp vbnc fcp  vss  sg13_hv_nmos w=16u  l=0.8u  $ L for gm ro near 85
XM14  outn vbnc fcn  vss  sg13_hv_nmos w=16u  l=0.8u
XM17  fcn  fip  ffs  vss  sg13_hv_nmos w=48u  l=0.5u  $ weak inversion, gm/Id near 20
XM18  fcp  fin  ffs  vss  sg13_hv_nmos w=48u  l=0.5u
XM19  ffs  cmc  vss  vss  sg13_hv_nmos w=12u  l=1u    $ 60 uA, CMFB input
.ends ota_rfc
