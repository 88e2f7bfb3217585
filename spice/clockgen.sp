* ============================================================================
* clockgen.sp: non-overlapping two-phase clock generator
* ============================================================================
.subckt clockgen clk rstn pd p1 p1b p2 p2b p2e p2eb lat rst rstb pdb vdd vss

* ----------------------------------------------------------------------------
* Power-down and the clock gated at its input
* ----------------------------------------------------------------------------
* pd holds ck high, so no phase and no comparator clock switches, and holds
* reset, which clears both integrators and the bit register. ck high leaves
* the circuit in p1 with lat low: with lat high the StrongARM would sit on
* equal inputs and could rest half-way, drawing current. The gate adds the
* same two stages to every path, so the non-overlap is unchanged.
XMPdn      pdb    pd     vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMPdp      pdb    pd     vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u

* ckn = nor(clk, pd), ck = not ckn
XMGna      ckn    clk    vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMGnb      ckn    pd     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMGpa      ckn    clk    ckx    vdd  sg13_hv_pmos  w=2.5u   l=0.4u   $ series pair, as one 1.25u device
XMGpb      ckx    pd     vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
* The ck inverter is long, so ck reaches the core with about the slow edge
* that the pin gave it. With minimum length, the fast corner's transient
* stopped at almost every CLK fall.
XMGin      ck     ckn    vss    vss  sg13_hv_nmos  w=1u     l=2u
XMGip      ck     ckn    vdd    vdd  sg13_hv_pmos  w=2.5u   l=2u

* ----------------------------------------------------------------------------
* Non-overlap core
* ----------------------------------------------------------------------------
XMCkn      ckb    ck     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMCkp      ckb    ck     vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u

* a1 = nor(ckb, f2), a2 = nor(ck, f1)
XMA1na     a1     ckb    vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMA1nb     a1     f2     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMA1pa     a1x    ckb    vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMA1pb     a1     f2     a1x    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMA2na     a2     ck     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMA2nb     a2     f1     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMA2pa     a2x    ck     vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMA2pb     a2     f1     a2x    vdd  sg13_hv_pmos  w=2.5u   l=0.4u

* feedback from the late output pins
* An rppd and cmim delay feeds the gate directly. It spreads far less over
* the corners than an inverter chain, and it costs no transistor.
XR1fb      p1     f1     vss         rppd          w=0.5u   l=60u
XC1fb      f1     vss                cap_cmim      w=8u     l=8u
XR2fb      p2     f2     vss         rppd          w=0.5u   l=60u
XC2fb      f2     vss                cap_cmim      w=8u     l=8u

* ----------------------------------------------------------------------------
* Early and late phases
* ----------------------------------------------------------------------------
* e1n and e2n are the inverted early phases. Each late phase is held on by
* a copy of its nor output delayed through the early inverter, R and C. The
* early inverter is a little wider than the nor pull-down because it also
* drives the delay resistor, so that p2e and p2 rise together. Only phase 2
* has an early output pin. The phase-1 inverter keeps the same size, so the
* two late phases are held for the same time.
XME1n      e1n    a1     vss    vss  sg13_hv_nmos  w=1.25u  l=0.45u
XME1p      e1n    a1     vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XR1lead    e1n    e1r    vss         rppd          w=0.5u   l=22u
XC1lead    e1r    vss                cap_cmim      w=8u     l=8u
XMD1n      a1d    e1r    vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMD1p      a1d    e1r    vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u
XML1na     l1n    a1     vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XML1nb     l1n    a1d    vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XML1pa     l1x    a1d    vdd    vdd  sg13_hv_pmos  w=5u     l=0.4u
XML1pb     l1n    a1     l1x    vdd  sg13_hv_pmos  w=5u     l=0.4u

XME2n      e2n    a2     vss    vss  sg13_hv_nmos  w=1.25u  l=0.45u
XME2p      e2n    a2     vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XR2lead    e2n    e2r    vss         rppd          w=0.5u   l=22u
XC2lead    e2r    vss                cap_cmim      w=8u     l=8u
XMD2n      a2d    e2r    vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMD2p      a2d    e2r    vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u
XML2na     l2n    a2     vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XML2nb     l2n    a2d    vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XML2pa     l2x    a2d    vdd    vdd  sg13_hv_pmos  w=5u     l=0.4u
XML2pb     l2n    a2     l2x    vdd  sg13_hv_pmos  w=5u     l=0.4u

* ----------------------------------------------------------------------------
* Phase outputs
* ----------------------------------------------------------------------------
* The true output is driven through an always-on transmission gate and the
* complement through an inverter of about the same delay, so each pair
* switches together.
* p1, p1b
XMS1Tn     l1n    vdd    l1t    vss  sg13_hv_nmos  w=1u     l=0.45u
XMS1Tp     l1n    vss    l1t    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMS1In     l1i    l1n    vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMS1Ip     l1i    l1n    vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMO1n      p1     l1t    vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMO1p      p1     l1t    vdd    vdd  sg13_hv_pmos  w=10u    l=0.4u
XMO1bn     p1b    l1i    vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMO1bp     p1b    l1i    vdd    vdd  sg13_hv_pmos  w=10u    l=0.4u

* p2, p2b
XMS2Tn     l2n    vdd    l2t    vss  sg13_hv_nmos  w=1u     l=0.45u
XMS2Tp     l2n    vss    l2t    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMS2In     l2i    l2n    vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMS2Ip     l2i    l2n    vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMO2n      p2     l2t    vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMO2p      p2     l2t    vdd    vdd  sg13_hv_pmos  w=10u    l=0.4u
XMO2bn     p2b    l2i    vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMO2bp     p2b    l2i    vdd    vdd  sg13_hv_pmos  w=10u    l=0.4u

* p2e, p2eb
XMS2eTn    e2n    vdd    e2t    vss  sg13_hv_nmos  w=1u     l=0.45u
XMS2eTp    e2n    vss    e2t    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMS2eIn    e2i    e2n    vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMS2eIp    e2i    e2n    vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMO2en     p2e    e2t    vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMO2ep     p2e    e2t    vdd    vdd  sg13_hv_pmos  w=10u    l=0.4u
XMO2ebn    p2eb   e2i    vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMO2ebp    p2eb   e2i    vdd    vdd  sg13_hv_pmos  w=10u    l=0.4u

* ----------------------------------------------------------------------------
* Comparator clock and reset
* ----------------------------------------------------------------------------
* lat = nor(p1, ck), taken from the p1 pin so that it rises only once p1
* has fallen
XMLatna    lat    p1     vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMLatnb    lat    ck     vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMLatpa    latx   ck     vdd    vdd  sg13_hv_pmos  w=5u     l=0.4u
XMLatpb    lat    p1     latx   vdd  sg13_hv_pmos  w=5u     l=0.4u

* rst = nand(rstn, pdb): high in reset and in power-down
XMRna      rst    rstn   rstx   vss  sg13_hv_nmos  w=6u     l=0.45u  $ series pair, as one 3u device
XMRnb      rstx   pdb    vss    vss  sg13_hv_nmos  w=6u     l=0.45u
XMRpa      rst    rstn   vdd    vdd  sg13_hv_pmos  w=7.5u   l=0.4u
XMRpb      rst    pdb    vdd    vdd  sg13_hv_pmos  w=7.5u   l=0.4u
XMRbn      rstb   rst    vss    vss  sg13_hv_nmos  w=3u     l=0.45u
XMRbp      rstb   rst    vdd    vdd  sg13_hv_pmos  w=7.5u   l=0.4u
.ends clockgen
