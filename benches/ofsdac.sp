* ============================================================================
* ofsdac.sp: offset DAC charge and capacitance fixture
* ============================================================================
* Included by the deck that enacel.offset_dac writes, after the kit header
* and the leaf cells. Both sense nodes are held at VCM by 0 V sources, and
* OFS5 to OFS0 count the code up by one each clock, so clock n carries the
* unsigned code n (two's complement n - 64 from clock 32 on). The code moves
* a quarter clock after the clock starts and p2 rises at half a clock.
.param tclk       = 400n
.param tedge      = 3n
.param tstart     = 400n
.param tbit       = {tclk/4}
.param cref_side  = 5.05u
.param cq         = 100f

* ----------------------------------------------------------------------------
* supplies and common mode
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vcm    vcm   0     {vdd/2}

* ----------------------------------------------------------------------------
* sense nodes, ramped by 1 V in 100 ns before the count, then at VCM
* ----------------------------------------------------------------------------
Vramp  ramp  vcm   pwl(0 0 10n 0 110n 1 120n 1 140n 0)
Vsp    snsp  ramp  0
Vsn    snsn  ramp  0

* Cref1 at its drawn size, on the same ramp
Vcr    tcr   ramp  0
XCr    tcr   0     cap_cmim w={cref_side} l={cref_side}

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
Xdut   snsp snsn ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 p2 p2b vcm vdd 0 ofsdac
