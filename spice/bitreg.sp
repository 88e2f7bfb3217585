* ============================================================================
* bitreg.sp: rising-edge D flip-flop with asynchronous clear
* ============================================================================
.subckt bitreg d clk rstn q qb vdd vss

* ----------------------------------------------------------------------------
* Master, transparent while clk is low
* ----------------------------------------------------------------------------
* Single-device passes on the one clock line avoid a local clock inverter.
* The PMOS pass leaves ma near |Vtp| for a low input, and the keeper then
* pulls it to ground.
XMm1p   d     clk   ma    vdd  sg13_hv_pmos  w=3u    l=0.4u

* mb = nand(ma, rstn)
XMm2na  mb    ma    mbx   vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMm2nb  mbx   rstn  vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMm2pa  mb    ma    vdd   vdd  sg13_hv_pmos  w=3u    l=0.4u
XMm2pb  mb    rstn  vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u

* weak keeper, overridden by the pass device
XMm3n   ma    mb    vss   vss  sg13_hv_nmos  w=0.3u  l=2u
XMm3p   ma    mb    vdd   vdd  sg13_hv_pmos  w=0.3u  l=3u

* ----------------------------------------------------------------------------
* Slave, transparent while clk is high
* ----------------------------------------------------------------------------
XMs1n   mb    clk   sa    vss  sg13_hv_nmos  w=1u    l=0.45u

* clear, sa pulled high while rstn is low
XMs2p   sa    rstn  vdd   vdd  sg13_hv_pmos  w=1u    l=0.4u

* weak keeper
XMs3n   sa    q     vss   vss  sg13_hv_nmos  w=0.3u  l=2u
XMs3p   sa    q     vdd   vdd  sg13_hv_pmos  w=0.3u  l=3u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XMo1n   q     sa    vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMo1p   q     sa    vdd   vdd  sg13_hv_pmos  w=2.5u  l=0.4u
XMo2n   qb    q     vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMo2p   qb    q     vdd   vdd  sg13_hv_pmos  w=2.5u  l=0.4u
.ends bitreg
