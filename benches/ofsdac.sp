* ============================================================================
* ofsdac.sp: offset DAC charge and capacitance fixture
* ============================================================================
* Included by the deck that enacel.offset_dac writes, after the kit header
* and the leaf cells. Both sense nodes are held at VCM by 0 V sources, and
* OFS5 to OFS0 count the code up by one each clock, so clock n carries the
* unsigned code n (two's complement n - 64 from clock 32 on). The code moves
* a quarter clock after the clock starts and p2 rises at half a clock. The
* first integrator's network holds the units, with every switch of its own
* open, and the offset DAC's drivers take the phases.
.param tclk       = 400n
.param tedge      = 3n
.param tstart     = 400n
.param tbit       = {tclk/4}
.param cq         = 100f

* ----------------------------------------------------------------------------
* supplies and common mode
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vcm    vcm   0     {vdd/2}

* ----------------------------------------------------------------------------
* sense nodes at VCM, DAC1 plates low
* ----------------------------------------------------------------------------
* Cref1 and the network's loads are read by the network bench.
Vsp    snsp  vcm   0
Vsn    snsn  vcm   0
Vdp    dacp  0     0
Vdn    dacn  0     0

* ----------------------------------------------------------------------------
* charge into each sense node, integrated on cq
* ----------------------------------------------------------------------------
* The integrators take the solver's own steps, so the charge that a window
* reads is exactly what the array moved, whatever the step size.
Fqp    0     qp    Vsp   1
Cqp    qp    0     {cq}
Rqp    qp    0     1e15
Fqn    0     qn    Vsn   1
Cqn    qn    0     {cq}
Rqn    qn    0     1e15

* ----------------------------------------------------------------------------
* ideal phases
* ----------------------------------------------------------------------------
Vp2    p2    0     pulse(0 {vdd} {tstart + tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vp2b   p2b   0     pulse({vdd} 0 {tstart + tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})

* ----------------------------------------------------------------------------
* code counter, bit k a square wave of 2^(k+1) clocks
* ----------------------------------------------------------------------------
Vofs0  ofs0  0     pulse(0 {vdd} {tstart + tbit + 1*tclk}  {tedge} {tedge} {1*tclk - tedge}  {2*tclk})
Vofs1  ofs1  0     pulse(0 {vdd} {tstart + tbit + 2*tclk}  {tedge} {tedge} {2*tclk - tedge}  {4*tclk})
Vofs2  ofs2  0     pulse(0 {vdd} {tstart + tbit + 4*tclk}  {tedge} {tedge} {4*tclk - tedge}  {8*tclk})
Vofs3  ofs3  0     pulse(0 {vdd} {tstart + tbit + 8*tclk}  {tedge} {tedge} {8*tclk - tedge}  {16*tclk})
Vofs4  ofs4  0     pulse(0 {vdd} {tstart + tbit + 16*tclk} {tedge} {tedge} {16*tclk - tedge} {32*tclk})
Vofs5  ofs5  0     pulse(0 {vdd} {tstart + tbit + 32*tclk} {tedge} {tedge} {32*tclk - tedge} {64*tclk})

* ----------------------------------------------------------------------------
* device
* ----------------------------------------------------------------------------
Xdut   pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn
+      ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 p2 p2b vcm vdd 0 ofsdac
Xsc    snsp snsn vcm vcm dacp dacn vcm 0 vdd 0 vdd 0 vdd 0 vdd
+      pp0 pp1 pp2 pp3 pp4 rbp pn0 pn1 pn2 pn3 pn4 rbn vdd 0 integ1_sc
