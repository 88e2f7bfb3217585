* ============================================================================
* bias.sp: cascode current sinks and VCM buffer
* ============================================================================
.subckt bias iref vcm ib1 ib2 pd pdb vdd vss

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------
* iref returns through Rcas, which lifts the cascode gates (iref) about
* 0.48 V above the mirror gates (gm), so every mirror sits 0.1 V or more
* above its Vdsat. Rcas is rppd rather than rhigh to avoid the -2300 ppm/K
* and 25 % corner spread of rhigh, which starved the mirrors at slow and
* took the room of XMcs at slow_cold.
XRcas   iref  gm    vss   rppd          w=1u   l=185u
XMcr    gm    iref  xr    vss  sg13_hv_nmos  w=4u   l=1u
XMmr    xr    gm    vss   vss  sg13_hv_nmos  w=16u  l=2u   ng=4

* power-down: gm to VSS turns every sink off, and IREF returns to VSS
* through Rcas and this switch, about 0.5 V at the pin
XMsg    gm    pd    vss   vss  sg13_hv_nmos  w=2u   l=0.45u

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
XMm1    x1    gm    vss   vss  sg13_hv_nmos  w=32u  l=2u   ng=8
XMc1    ib1   iref  x1    vss  sg13_hv_nmos  w=8u   l=1u   ng=2
XMm2    x2    gm    vss   vss  sg13_hv_nmos  w=16u  l=2u   ng=4
XMc2    ib2   iref  x2    vss  sg13_hv_nmos  w=4u   l=1u

* power-down: the OTA bias diodes pulled to VDD, so every PMOS of both OTAs
* has no gate drive and their NMOS references no current
XMs1    ib1   pdb   vdd   vdd  sg13_hv_pmos  w=1u   l=0.4u
XMs2    ib2   pdb   vdd   vdd  sg13_hv_pmos  w=1u   l=0.4u

* ----------------------------------------------------------------------------
* VCM divider and class-AB follower
* ----------------------------------------------------------------------------
* The series switch opens the divider in power-down (9.7 uA otherwise). Its
* 0.2 kohm is 0.1 % of the upper resistor.
XMsd    vtop  pd    vdd   vdd  sg13_hv_pmos  w=20u  l=0.4u
XRtop   vtop  mid   vss   rhigh         w=1u   l=120u
XRbot   mid   vss   vss   rhigh         w=1u   l=120u
XCmid   mid   vss   cap_cmim            w=25u  l=25u

* 5 uA into the level-shift diodes from a PMOS mirror, 5 uA out of them
XMm3    x3    gm    vss   vss  sg13_hv_nmos  w=8u   l=2u   ng=2
XMc3    pg    iref  x3    vss  sg13_hv_nmos  w=2u   l=1u
XMpd    pg    pg    vdd   vdd  sg13_hv_pmos  w=16u  l=2u   ng=2
XMps    ga    pg    vdd   vdd  sg13_hv_pmos  w=16u  l=2u   ng=2
XMns    xs    gm    vss   vss  sg13_hv_nmos  w=8u   l=2u   ng=2
XMcs    gb    iref  xs    vss  sg13_hv_nmos  w=2u   l=1u

* level shift, mid sits between the diodes
* The PMOS devices sit in their own wells, tied to the source, because the
* body effect at 1.65 V leaves the sink at gb without headroom. XMpa is
* wide for the same reason: a low Vsg keeps XMcs saturated at slow_cold.
XMna    ga    ga    mid   vss  sg13_hv_nmos  w=4u   l=1u
XMpa    gb    gb    mid   mid  sg13_hv_pmos  w=30u  l=1u   ng=6

* power-down: the NMOS follower's gate to VSS. gb is left to XMpa, which
* takes it to mid, at VSS once the divider is open; pulled up it would
* forward-bias XMpa's well at mid.
XMsa    ga    pd    vss   vss  sg13_hv_nmos  w=1u   l=0.45u

* followers, six times the diode current
XMno    vdd   ga    vcm   vss  sg13_hv_nmos  w=24u  l=1u   ng=4
XMpo    vss   gb    vcm   vcm  sg13_hv_pmos  w=180u l=1u   ng=18

* decoupling, about 5 pF
XCvcm   vcm   vss   cap_cmim            w=58u  l=58u
.ends bias
