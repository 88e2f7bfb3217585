* ============================================================================
* ota_fc.sp: folded-cascode OTA of the second integrator
* ============================================================================
* The output common mode is set by the bottom sinks, whose gates are cmc, so
* raising cmc lowers it.
.subckt ota_fc inp inn outp outn cmc vbcm ib vdd vss

* bias from the 10 uA at ib
XMpb   ib   ib   vdd  vdd  sg13_hv_pmos w=20u l=2u         $ 10 uA diode, ib 0.9 to 1.0 V below VDD
XMpm   vbcm ib   vdd  vdd  sg13_hv_pmos w=20u l=2u         $ 10 uA into the NMOS reference
XMnm   vbcm vbcm vss  vss  sg13_hv_nmos w=4u  l=2u         $ unit NMOS, 5 uA/sq like the sinks
XMpcn  vcn  ib   vdd  vdd  sg13_hv_pmos w=20u l=2u         $ 10 uA into the vcn diode
XMncn  vcn  vcn  vss  vss  sg13_hv_nmos w=1u  l=4u         $ weak diode, sinks sit near 0.5 V
XMncp  vcp  vbcm vss  vss  sg13_hv_nmos w=4u  l=2u         $ 10 uA out of the vcp diode
XMpcp  vcp  vcp  vdd  vdd  sg13_hv_pmos w=1u  l=1.6u       $ weak diode, sources keep 0.5 V of Vsd

* input pair and tail
XMt    tail vbcm vss  vss  sg13_hv_nmos w=12u l=2u         $ 30 uA, three units
XMip   foldn inp tail vss  sg13_hv_nmos w=20u l=1u         $ 15 uA at gm/Id near 12
XMin   foldp inn tail vss  sg13_hv_nmos w=20u l=1u

* folding sources
XMsp   foldp ib  vdd  vdd  sg13_hv_pmos w=80u l=2u ng=8    $ 40 uA, four units
XMsn   foldn ib  vdd  vdd  sg13_hv_pmos w=80u l=2u ng=8

* PMOS cascodes
XMcpp  outp vcp  foldp vdd sg13_hv_pmos w=20u l=1u ng=2    $ 25 uA, gm well above the fold-node load
XMcpn  outn vcp  foldn vdd sg13_hv_pmos w=20u l=1u ng=2

* NMOS cascodes and common-mode sinks
XMcnp  outp vcn  lowp vss  sg13_hv_nmos w=10u l=1u         $ 25 uA at 2.5 uA/sq
XMcnn  outn vcn  lown vss  sg13_hv_nmos w=10u l=1u
XMkp   lowp cmc  vss  vss  sg13_hv_nmos w=10u l=2u         $ 25 uA at the nominal cmc, 2.5 units
XMkn   lown cmc  vss  vss  sg13_hv_nmos w=10u l=2u
.ends ota_fc
