* ============================================================================
* platemux.sp: phase-selected plate driver with complementary outputs
* ============================================================================
.subckt platemux a ab b bb ph q qb vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* Each input sees one small gate, so a comparator or register output can
* drive it directly.
XMAn       an     a      vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMAp       an     a      vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u
XMAbn      at     ab     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMAbp      at     ab     vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u
XMBn       bn     b      vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMBp       bn     b      vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u
XMBbn      bt     bb     vss    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMBbp      bt     bb     vdd    vdd  sg13_hv_pmos  w=1.25u  l=0.4u

* ----------------------------------------------------------------------------
* Phase and its aligned complement
* ----------------------------------------------------------------------------
XMPnn      phn    ph     vss    vss  sg13_hv_nmos  w=0.75u  l=0.45u
XMPnp      phn    ph     vdd    vdd  sg13_hv_pmos  w=1.875u l=0.4u
XMPtn      ph     vdd    pht    vss  sg13_hv_nmos  w=0.5u   l=0.45u
XMPtp      ph     vss    pht    vdd  sg13_hv_pmos  w=1.25u  l=0.4u

* ----------------------------------------------------------------------------
* Select, x = ph ? an : bn and xn = ph ? at : bt
* ----------------------------------------------------------------------------
* When the selected level does not change, x and xn only hand over between
* two equal sources, so the outputs hold through the phase edge.
XMXan      an     pht    x      vss  sg13_hv_nmos  w=1u     l=0.45u
XMXap      an     phn    x      vdd  sg13_hv_pmos  w=5u     l=0.4u
XMXbn      bn     phn    x      vss  sg13_hv_nmos  w=1u     l=0.45u
XMXbp      bn     pht    x      vdd  sg13_hv_pmos  w=5u     l=0.4u
XMYan      at     pht    xn     vss  sg13_hv_nmos  w=1u     l=0.45u
XMYap      at     phn    xn     vdd  sg13_hv_pmos  w=5u     l=0.4u
XMYbn      bt     phn    xn     vss  sg13_hv_nmos  w=1u     l=0.45u
XMYbp      bt     pht    xn     vdd  sg13_hv_pmos  w=5u     l=0.4u

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------
* sized for a 10 fF DAC2 capacitor and its wiring
XMQn       q      x      vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMQp       q      x      vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
XMQbn      qb     xn     vss    vss  sg13_hv_nmos  w=1u     l=0.45u
XMQbp      qb     xn     vdd    vdd  sg13_hv_pmos  w=2.5u   l=0.4u
.ends platemux
