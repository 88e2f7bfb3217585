* ============================================================================
* ofsdac.sp: sensor-offset DAC plate drivers
* ============================================================================
* The code c = -32 ofs5 + 16 ofs4 + 8 ofs3 + 4 ofs2 + 2 ofs1 + ofs0 (two's
* complement, static while the converter runs) adds c units of dC to the
* sensor's. A unit on snsp swings between VCM and VDD and its twin on snsn
* between VCM and VSS, so one pair moves the differential charge by one unit
* times VDD, like dC, and any VCM error cancels between the sides.
*
* Group k (k = 0 to 4) holds 2^k units on each side, and one more unit (group
* e) belongs to the sign. For c >= 0 the groups with ofs_k = 1 swing in the
* positive sense. For c < 0, c = -(31 - m) - 1 with m the low bits, so the
* groups with ofs_k = 0 and group e swing in the negative sense. Four rails
* carry the two senses, one pair each side:
*   ra: swings positive when ofs5 = 0, constant otherwise (groups, ofs_k = 1)
*   rb: swings negative when ofs5 = 1, constant otherwise (groups, ofs_k = 0,
*       and group e)
* and each group's plates take ra or rb through one pass device for each bit
* and side. A plate that does not swing sits at a constant level and moves
* no charge. The units, 32 a side of 1.145 um square (about 2.15 fF, the
* smallest cap_cmim that meets the MIM area rule MIM.f), are drawn with the
* first integrator's capacitors, and this cell drives their plates.
.subckt ofsdac pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn ofs0 ofs1 ofs2 ofs3 ofs4 ofs5
+ p2 p2b vcm vdd vss

* ----------------------------------------------------------------------------
* rails, one gate each, switching on p2 as the excitation does
* ----------------------------------------------------------------------------
* snsp side, between VDD and VCM. Series pairs are twice the width of the
* parallel ones; the NMOS sources sit at VCM, with 1.65 V of drive.
* rap = nor(ofs5, p2b): VCM in p1, VDD in p2 when ofs5 = 0
XMap1 rapx  ofs5  vdd  vdd  sg13_hv_pmos w=4u  l=0.4u   $ series pair, 32 units in about 2 ns
XMap2 rap   p2b   rapx vdd  sg13_hv_pmos w=4u  l=0.4u
XMan1 rap   ofs5  vcm  vss  sg13_hv_nmos w=2u  l=0.45u
XMan2 rap   p2b   vcm  vss  sg13_hv_nmos w=2u  l=0.45u
* rbp = nand(ofs5, p2): VDD in p1, VCM in p2 when ofs5 = 1
XMbp1 rbp   ofs5  vdd  vdd  sg13_hv_pmos w=2u  l=0.4u
XMbp2 rbp   p2    vdd  vdd  sg13_hv_pmos w=2u  l=0.4u
XMbn1 rbp   p2    rbpx vss  sg13_hv_nmos w=4u  l=0.45u  $ series pair to VCM
XMbn2 rbpx  ofs5  vcm  vss  sg13_hv_nmos w=4u  l=0.45u

* snsn side, between VCM and VSS; the PMOS wells sit at VCM
* ran = nor(ofs5, p2): VCM in p1, VSS in p2 when ofs5 = 0
XMaq1 ranx  ofs5  vcm  vcm  sg13_hv_pmos w=8u  l=0.4u   $ series pair from VCM, 1.65 V of drive, wide
XMaq2 ran   p2    ranx vcm  sg13_hv_pmos w=8u  l=0.4u
XMar1 ran   ofs5  vss  vss  sg13_hv_nmos w=1u  l=0.45u
XMar2 ran   p2    vss  vss  sg13_hv_nmos w=1u  l=0.45u
* rbn = nand(ofs5, p2b): VSS in p1, VCM in p2 when ofs5 = 1
XMbq1 rbn   ofs5  vcm  vcm  sg13_hv_pmos w=4u  l=0.4u
XMbq2 rbn   p2b   vcm  vcm  sg13_hv_pmos w=4u  l=0.4u
XMbr1 rbn   p2b   rbnx vss  sg13_hv_nmos w=2u  l=0.45u
XMbr2 rbnx  ofs5  vss  vss  sg13_hv_nmos w=2u  l=0.45u

* ----------------------------------------------------------------------------
* selection, one pass device for each bit and side and rail
* ----------------------------------------------------------------------------
* The code is static, so the passes never switch at a clock edge. PMOS pass
* VCM to VDD on the snsp side and NMOS pass VSS to VCM on the snsn side;
* each is sized with its group so every plate settles in a few ns.
XMi0n ofs0b ofs0  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMi0p ofs0b ofs0  vdd  vdd  sg13_hv_pmos w=1.25u l=0.4u
XMi1n ofs1b ofs1  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMi1p ofs1b ofs1  vdd  vdd  sg13_hv_pmos w=1.25u l=0.4u
XMi2n ofs2b ofs2  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMi2p ofs2b ofs2  vdd  vdd  sg13_hv_pmos w=1.25u l=0.4u
XMi3n ofs3b ofs3  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMi3p ofs3b ofs3  vdd  vdd  sg13_hv_pmos w=1.25u l=0.4u
XMi4n ofs4b ofs4  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
XMi4p ofs4b ofs4  vdd  vdd  sg13_hv_pmos w=1.25u l=0.4u

XMpa0 pp0   ofs0b rap  vdd  sg13_hv_pmos w=1u  l=0.4u   $ 1 unit
XMpb0 pp0   ofs0  rbp  vdd  sg13_hv_pmos w=1u  l=0.4u
XMpa1 pp1   ofs1b rap  vdd  sg13_hv_pmos w=1u  l=0.4u   $ 2 units
XMpb1 pp1   ofs1  rbp  vdd  sg13_hv_pmos w=1u  l=0.4u
XMpa2 pp2   ofs2b rap  vdd  sg13_hv_pmos w=1u  l=0.4u   $ 4 units
XMpb2 pp2   ofs2  rbp  vdd  sg13_hv_pmos w=1u  l=0.4u
XMpa3 pp3   ofs3b rap  vdd  sg13_hv_pmos w=2u  l=0.4u   $ 8 units
XMpb3 pp3   ofs3  rbp  vdd  sg13_hv_pmos w=2u  l=0.4u
XMpa4 pp4   ofs4b rap  vdd  sg13_hv_pmos w=4u  l=0.4u   $ 16 units
XMpb4 pp4   ofs4  rbp  vdd  sg13_hv_pmos w=4u  l=0.4u

XMna0 pn0   ofs0  ran  vss  sg13_hv_nmos w=0.5u l=0.45u
XMnb0 pn0   ofs0b rbn  vss  sg13_hv_nmos w=0.5u l=0.45u
XMna1 pn1   ofs1  ran  vss  sg13_hv_nmos w=0.5u l=0.45u
XMnb1 pn1   ofs1b rbn  vss  sg13_hv_nmos w=0.5u l=0.45u
XMna2 pn2   ofs2  ran  vss  sg13_hv_nmos w=0.5u l=0.45u
XMnb2 pn2   ofs2b rbn  vss  sg13_hv_nmos w=0.5u l=0.45u
XMna3 pn3   ofs3  ran  vss  sg13_hv_nmos w=1u  l=0.45u
XMnb3 pn3   ofs3b rbn  vss  sg13_hv_nmos w=1u  l=0.45u
XMna4 pn4   ofs4  ran  vss  sg13_hv_nmos w=2u  l=0.45u
XMnb4 pn4   ofs4b rbn  vss  sg13_hv_nmos w=2u  l=0.45u
.ends ofsdac
