* ============================================================================
* ota_rfc.sp: recycling folded-cascode OTA with feed-forward pair
* ============================================================================
* After 'Capacitive CMOS Readouts for High Performance MEMS Accelerometers'
* (Sonmez, METU thesis, 2011), section 4.1.1. The quadruplet runs at IB/4 =
* 25 uA a device, and the K = 3 mirrors give Gm = (1+K) gm3 with (K-1) IB/4
* = 50 uA in each output branch before the feed-forward pair takes its share.

* ============================================================================
* Core without the feed-forward pair
* ============================================================================
.subckt ota_rfc_core inp inn outp outn cmc vbcm ib vdd vss vbn fp fn

* ----------------------------------------------------------------------------
* Bias from the 20 uA sunk at ib
* ----------------------------------------------------------------------------
XMb0  ib   ib   vdd  vdd  sg13_hv_pmos w=10u  l=2u    $ long for mirror accuracy
XMb1  vbn  ib   vdd  vdd  sg13_hv_pmos w=5u   l=2u    $ 10 uA
XMb2  vbn  vbn  vss  vss  sg13_hv_nmos w=2u   l=1u    $ tail reference
XMb3  vbnc ib   vdd  vdd  sg13_hv_pmos w=5u   l=2u    $ 10 uA
XMb4  vbnc vbnc vss  vss  sg13_hv_nmos w=1u   l=3u    $ weak diode, about 1.4 V
XMb5  vbcm ib   vdd  vdd  sg13_hv_pmos w=5u   l=2u    $ 10 uA
XMb6  vbcm vbcm vss  vss  sg13_hv_nmos w=4u   l=1u    $ sink replica at 1/5
XMb7  vbpc vbn  vss  vss  sg13_hv_nmos w=2u   l=1u    $ 10 uA
XMb8  vbpc vbpc vdd  vdd  sg13_hv_pmos w=1.8u l=2u    $ weak diode, VDD - 1.55 V

* ----------------------------------------------------------------------------
* Tail and input quadruplet
* ----------------------------------------------------------------------------
XMt   tail vbn  vss  vss  sg13_hv_nmos w=22u  l=1u    $ 100 uA, ratio trimmed for low Vds
XM3   fn   inp  tail vss  sg13_hv_nmos w=12u  l=0.5u  $ gm/Id near 13 for noise
XM4   dp   inp  tail vss  sg13_hv_nmos w=12u  l=0.5u
XM5   dn   inn  tail vss  sg13_hv_nmos w=12u  l=0.5u
XM6   fp   inn  tail vss  sg13_hv_nmos w=12u  l=0.5u

* ----------------------------------------------------------------------------
* Recycling mirrors, K = 3
* ----------------------------------------------------------------------------
* The K devices are separate instances, so each draws its own mismatch for
* the common-centroid layout.
XM7   dp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u  $ short L keeps the mirror pole high
XM8a  fp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u
XM8b  fp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u
XM8c  fp   dp   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u
XM9   dn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u
XM10a fn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u
XM10b fn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u
XM10c fn   dn   vdd  vdd  sg13_hv_pmos w=10u  l=0.5u

* ----------------------------------------------------------------------------
* Output branches
* ----------------------------------------------------------------------------
XM11  outp vbpc fp   vdd  sg13_hv_pmos w=20u  l=0.5u  $ wide, folding-node pole
XM12  outn vbpc fn   vdd  sg13_hv_pmos w=20u  l=0.5u
XM13  outp vbnc sp   vss  sg13_hv_nmos w=16u  l=0.8u  $ L for gm ro near 85
XM14  outn vbnc sn   vss  sg13_hv_nmos w=16u  l=0.8u
XM15  sp   cmc  vss  vss  sg13_hv_nmos w=20u  l=1u    $ about 0.25 V above Vdsat
XM16  sn   cmc  vss  vss  sg13_hv_nmos w=20u  l=1u
.ends ota_rfc_core

* ============================================================================
* OTA with the feed-forward pair
* ============================================================================
.subckt ota_rfc inp inn outp outn cmc vbcm ib vdd vss
Xcore inp  inn  outp outn cmc vbcm ib vdd vss vbn fp fn ota_rfc_core

* feed-forward pair
* The pair has its own tail and feeds the folding nodes next to XM3 and XM6,
* so its signal reaches the outputs without passing the K mirrors. Its drains
* must not go on the outputs, because their ro would cost about 11 dB of
* gain. The sinks are not in its path and take none of its signal back.
XM17  fn   inp  ffs  vss  sg13_hv_nmos w=12u  l=0.5u  $ quadruplet size for the centroid
XM18  fp   inn  ffs  vss  sg13_hv_nmos w=12u  l=0.5u
XM19  ffs  vbn  vss  vss  sg13_hv_nmos w=4u   l=1u    $ 20 uA, twice XMb2

* sink replica trim
* The pair draws 10 uA from each folding node, so the output branches carry
* 40 uA. This diode in parallel with XMb6 moves vbcm to a 1/4 replica.
XMb9  vbcm vbcm vss  vss  sg13_hv_nmos w=1u   l=1u
.ends ota_rfc
