* ============================================================================
* integ1_sc.sp: first integrator's capacitors and switches
* ============================================================================
* Every capacitor has its top plate (first terminal) on the sense side and
* its bottom plate on the driven side, where the Metal5 plate's load to the
* substrate is taken by a driver or the OTA output.
.subckt integ1_sc snsp snsn x1p x1n dacp dacn vcm p1 p1b p2 p2b p2e p2eb
+ rst rstb pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn vdd vss

* ----------------------------------------------------------------------------
* Cint1, four units a side in common centroid
* ----------------------------------------------------------------------------
* 15.725 um units keep 1.494 pF a side with the extra perimeter, as the
* single 31.5 um plate gave.
XCip   cap_p  cbp_p  cap_cmim w=15.725u l=15.725u m=4
XCin   cap_n  cbp_n  cap_cmim w=15.725u l=15.725u m=4

* ----------------------------------------------------------------------------
* Cref1, two units a side in common centroid
* ----------------------------------------------------------------------------
* 3.555 um units keep 39.05 fF a side, the full scale.
XCrp   snsp   dacp   cap_cmim w=3.555u l=3.555u m=2
XCrn   snsn   dacn   cap_cmim w=3.555u l=3.555u m=2

* ----------------------------------------------------------------------------
* sensor-offset DAC units, plates driven by ofsdac
* ----------------------------------------------------------------------------
* 1.145 um is the smallest square unit that meets MIM.f (1.30 um2).
XOp0   snsp   pp0    cap_cmim w=1.145u l=1.145u m=1
XOp1   snsp   pp1    cap_cmim w=1.145u l=1.145u m=2
XOp2   snsp   pp2    cap_cmim w=1.145u l=1.145u m=4
XOp3   snsp   pp3    cap_cmim w=1.145u l=1.145u m=8
XOp4   snsp   pp4    cap_cmim w=1.145u l=1.145u m=16
XOpe   snsp   rbp    cap_cmim w=1.145u l=1.145u m=1
XOn0   snsn   pn0    cap_cmim w=1.145u l=1.145u m=1
XOn1   snsn   pn1    cap_cmim w=1.145u l=1.145u m=2
XOn2   snsn   pn2    cap_cmim w=1.145u l=1.145u m=4
XOn3   snsn   pn3    cap_cmim w=1.145u l=1.145u m=8
XOn4   snsn   pn4    cap_cmim w=1.145u l=1.145u m=16
XOne   snsn   rbn    cap_cmim w=1.145u l=1.145u m=1

* ----------------------------------------------------------------------------
* auto-zero switches, p1
* ----------------------------------------------------------------------------
* The switch resistance against the series of the 2 pF load and the sense
* node is a pole of the unity-gain p1 loop. 16u/32u puts it near 380 MHz at
* slow, ten times the p1 crossover.
XMazpn x1n    p1     snsp   vss  sg13_hv_nmos w=16u l=0.45u
XMazpp x1n    p1b    snsp   vdd  sg13_hv_pmos w=32u l=0.45u
XMaznn x1p    p1     snsn   vss  sg13_hv_nmos w=16u l=0.45u
XMaznp x1p    p1b    snsn   vdd  sg13_hv_pmos w=32u l=0.45u

* ----------------------------------------------------------------------------
* integrating switches with half-size dummies
* ----------------------------------------------------------------------------
* The input-side switch opens first on p2e, at the constant virtual-ground
* potential, so the charge of the later output-side switch finds no path
* onto Cint1. The dummies sit on the capacitor side and take the opposite
* phase.
XMipn  snsp   p2e    cap_p  vss  sg13_hv_nmos w=4u  l=0.45u
XMipp  snsp   p2eb   cap_p  vdd  sg13_hv_pmos w=8u  l=0.45u
XMinn  snsn   p2e    cap_n  vss  sg13_hv_nmos w=4u  l=0.45u
XMinp  snsn   p2eb   cap_n  vdd  sg13_hv_pmos w=8u  l=0.45u
XDipn  cap_p  p2eb   cap_p  vss  sg13_hv_nmos w=2u  l=0.45u
XDipp  cap_p  p2e    cap_p  vdd  sg13_hv_pmos w=4u  l=0.45u
XDinn  cap_n  p2eb   cap_n  vss  sg13_hv_nmos w=2u  l=0.45u
XDinp  cap_n  p2e    cap_n  vdd  sg13_hv_pmos w=4u  l=0.45u

XMopn  cbp_p  p2     x1n    vss  sg13_hv_nmos w=4u  l=0.45u
XMopp  cbp_p  p2b    x1n    vdd  sg13_hv_pmos w=8u  l=0.45u
XMonn  cbp_n  p2     x1p    vss  sg13_hv_nmos w=4u  l=0.45u
XMonp  cbp_n  p2b    x1p    vdd  sg13_hv_pmos w=8u  l=0.45u
XDopn  cbp_p  p2b    cbp_p  vss  sg13_hv_nmos w=2u  l=0.45u
XDopp  cbp_p  p2     cbp_p  vdd  sg13_hv_pmos w=4u  l=0.45u
XDonn  cbp_n  p2b    cbp_n  vss  sg13_hv_nmos w=2u  l=0.45u
XDonp  cbp_n  p2     cbp_n  vdd  sg13_hv_pmos w=4u  l=0.45u

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------
* Reset clears Cint1 and holds the OTA inputs at vcm, so the input pair is
* biased whatever the supply ramp left on the sense nodes.
XMrcpn cap_p  rst    cbp_p  vss  sg13_hv_nmos w=2u  l=0.45u
XMrcpp cap_p  rstb   cbp_p  vdd  sg13_hv_pmos w=4u  l=0.45u
XMrcnn cap_n  rst    cbp_n  vss  sg13_hv_nmos w=2u  l=0.45u
XMrcnp cap_n  rstb   cbp_n  vdd  sg13_hv_pmos w=4u  l=0.45u
XMrspn snsp   rst    vcm    vss  sg13_hv_nmos w=2u  l=0.45u
XMrspp snsp   rstb   vcm    vdd  sg13_hv_pmos w=4u  l=0.45u
XMrsnn snsn   rst    vcm    vss  sg13_hv_nmos w=2u  l=0.45u
XMrsnp snsn   rstb   vcm    vdd  sg13_hv_pmos w=4u  l=0.45u
.ends integ1_sc
