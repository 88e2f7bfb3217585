* ============================================================================
* comparator.sp: StrongARM latch with NAND SR output latch
* ============================================================================
.subckt comparator inp inn lat q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* input pair
XMtail  tail  lat   vss   vss  sg13_hv_nmos  w=4u    l=0.45u
XMin1   di1   inp   tail  vss  sg13_hv_nmos  w=8u    l=0.45u  ng=2
XMin2   di2   inn   tail  vss  sg13_hv_nmos  w=8u    l=0.45u  ng=2

* regenerative pair
XMxn1   on    op    di1   vss  sg13_hv_nmos  w=2u    l=0.45u
XMxn2   op    on    di2   vss  sg13_hv_nmos  w=2u    l=0.45u
XMxp1   on    op    vdd   vdd  sg13_hv_pmos  w=2u    l=0.4u
XMxp2   op    on    vdd   vdd  sg13_hv_pmos  w=2u    l=0.4u

* precharge while lat is low
XMrs1   on    lat   vdd   vdd  sg13_hv_pmos  w=1u    l=0.4u
XMrs2   op    lat   vdd   vdd  sg13_hv_pmos  w=1u    l=0.4u
XMrs3   di1   lat   vdd   vdd  sg13_hv_pmos  w=1u    l=0.4u
XMrs4   di2   lat   vdd   vdd  sg13_hv_pmos  w=1u    l=0.4u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* The latch inputs are buffered because a NAND input loads on and op
* differently in its two states, which shows up as about 1 mV of hysteresis.
XMb1n   onb   on    vss   vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMb1p   onb   on    vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u
XMb2n   ont   onb   vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMb2p   ont   onb   vdd   vdd  sg13_hv_pmos  w=2.5u  l=0.4u
XMb3n   opb   op    vss   vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMb3p   opb   op    vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u
XMb4n   opt   opb   vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMb4p   opt   opb   vdd   vdd  sg13_hv_pmos  w=2.5u  l=0.4u

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* on falls when inp > inn, which sets q.
XMqna   q     ont   qx    vss  sg13_hv_nmos  w=1u    l=0.45u
XMqnb   qx    qb    vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMqpa   q     ont   vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u
XMqpb   q     qb    vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u
XMbna   qb    opt   qbx   vss  sg13_hv_nmos  w=1u    l=0.45u
XMbnb   qbx   q     vss   vss  sg13_hv_nmos  w=1u    l=0.45u
XMbpa   qb    opt   vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u
XMbpb   qb    q     vdd   vdd  sg13_hv_pmos  w=1.25u l=0.4u
.ends comparator
