* ============================================================================
* drivers.sp: rail-to-rail XOR driver with matched complementary outputs
* ============================================================================
.subckt drivers d ph en q qb vdd vss wn=5u wp=12.5u nlen=0.45u plen=0.4u fingers=2

* ----------------------------------------------------------------------------
* Data, both polarities
* ----------------------------------------------------------------------------
* These gates, not the phase line, charge the output gates through the
* selected transmission gate, which keeps the load on ph small. They are
* nands with en, so en low puts both high and holds q and qb low.
* dn = nand(d, en), dt = nand(dn, en)
XMDnn      dn     d      dnx    vss  sg13_hv_nmos  w=4u     l=0.45u  $ series pair, as one 2u device
XMDne      dnx    en     vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMDnp      dn     d      vdd    vdd  sg13_hv_pmos  w=7u     l=0.4u
XMDnq      dn     en     vdd    vdd  sg13_hv_pmos  w=1u     l=0.4u   $ power-down only
XMDtn      dt     dn     dtx    vss  sg13_hv_nmos  w=4u     l=0.45u
XMDte      dtx    en     vss    vss  sg13_hv_nmos  w=4u     l=0.45u
XMDtp      dt     dn     vdd    vdd  sg13_hv_pmos  w=7u     l=0.4u
XMDtq      dt     en     vdd    vdd  sg13_hv_pmos  w=1u     l=0.4u

* ----------------------------------------------------------------------------
* Phase and its aligned complement
* ----------------------------------------------------------------------------
* The always-on transmission gate matches the inverter delay, so every
* select gate turns on and off at the same moment.
XMPnn      phn    ph     vss    vss  sg13_hv_nmos  w=1.5u   l=0.45u
XMPnp      phn    ph     vdd    vdd  sg13_hv_pmos  w=3.75u  l=0.4u
XMPtn      ph     vdd    pht    vss  sg13_hv_nmos  w=1u     l=0.45u
XMPtp      ph     vss    pht    vdd  sg13_hv_pmos  w=2.5u   l=0.4u

* ----------------------------------------------------------------------------
* Select, x = ph ? dt : dn and xn = ph ? dn : dt
* ----------------------------------------------------------------------------
* The PMOS is five times the NMOS width. One output always moves through an
* NMOS pass and the other through a PMOS pass, and this ratio equalizes the
* two, which sets the q to qb skew.
XMXan      dt     pht    x      vss  sg13_hv_nmos  w=2u     l=0.45u
XMXap      dt     phn    x      vdd  sg13_hv_pmos  w=10u    l=0.4u
XMXbn      dn     phn    x      vss  sg13_hv_nmos  w=2u     l=0.45u
XMXbp      dn     pht    x      vdd  sg13_hv_pmos  w=10u    l=0.4u
XMYan      dn     pht    xn     vss  sg13_hv_nmos  w=2u     l=0.45u
XMYap      dn     phn    xn     vdd  sg13_hv_pmos  w=10u    l=0.4u
XMYbn      dt     phn    xn     vss  sg13_hv_nmos  w=2u     l=0.45u
XMYbp      dt     pht    xn     vdd  sg13_hv_pmos  w=10u    l=0.4u

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------
* The defaults give about 3 ns edges into 2.34 pF. Lighter loads pass
* narrower, longer devices to keep the same edge.
XMQn       q      x      vss    vss  sg13_hv_nmos  w={wn}   l={nlen} ng={fingers}
XMQp       q      x      vdd    vdd  sg13_hv_pmos  w={wp}   l={plen} ng={fingers}
XMBn       qb     xn     vss    vss  sg13_hv_nmos  w={wn}   l={nlen} ng={fingers}
XMBp       qb     xn     vdd    vdd  sg13_hv_pmos  w={wp}   l={plen} ng={fingers}
.ends drivers
