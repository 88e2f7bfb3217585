* ============================================================================
* integ1.sp: integ1 retention and step fixture for the segmented run
* ============================================================================
* Two copies of integ1 run from one clockgen. In cycle 2 a bench capacitor
* puts x1 = +0.25 V on one and -0.25 V on the other, then no charge enters for
* the rest of the run. The difference of the copies cancels charge injection that does
* not depend on x1, so what is left is the leak. enacel.checkpoint includes
* this after the kit header and the leaf cells, and sets the parameters below
* for each segment.
.param tclk       = 400n
.param clk_delay  = 0
.param vdd_start  = {vdd}
.param iref_start = 10u
.param tramp      = 1n
.param rst_start  = 0
.param trel       = {1.75*tclk}
.param inj_start  = 0
.param tinj       = {2.5*tclk + 15n}
.param cinj = 187f
.include spice/integ1.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply, clock, reset and bias
* ----------------------------------------------------------------------------
Vsup   vsrc 0    pwl(0 {vdd_start} {tramp} {vdd})
Rsup   vsrc vdd  0.5
Vclk   clks 0    pulse(0 {vdd} {clk_delay} 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clks clk  50
Vrst   rsts 0    pwl(0 {rst_start} {trel} {rst_start} {trel + 1n} {vdd})
Rrst   rsts rstn 50
Irefa  vdd  irefa pwl(0 {iref_start} {tramp} 10u)
Irefb  vdd  irefb pwl(0 {iref_start} {tramp} 10u)
Xbiasa irefa vcma ib1a ib2a 0 vdd vdd 0 bias
Xbiasb irefb vcmb ib1b ib2b 0 vdd vdd 0 bias
Rib2a  ib2a vdd  100k
Rib2b  ib2b vdd  100k
Xclk   clk rstn 0 p1 p1b p2 p2b p2e p2eb lat rst rstb pdb vdd 0 clockgen

* ----------------------------------------------------------------------------
* copies, excitation and DAC plates held still
* ----------------------------------------------------------------------------
Vlo    lo 0 0
Vhi    hi 0 {vdd}
Xia    snap snan xap xan lo hi vcma ib1a p1 p1b p2 p2b p2e p2eb rst rstb
+      0 0 0 0 0 0 vdd 0 integ1
Xib    snbp snbn xbp xbn lo hi vcmb ib1b p1 p1b p2 p2b p2e p2eb rst rstb
+      0 0 0 0 0 0 vdd 0 integ1
Xsa    lo hi snap snan sensor
Xsb    lo hi snbp snbn sensor

* ----------------------------------------------------------------------------
* charge step in the p2 of cycle 2
* ----------------------------------------------------------------------------
Vinj   inj  0 pwl(0 {inj_start} {tinj} {inj_start} {tinj + 3n} 1)
Vinjb  injb 0 pwl(0 {-inj_start} {tinj} {-inj_start} {tinj + 3n} -1)
Cjap   inj  snap {cinj}
Cjan   injb snan {cinj}
Cjbp   injb snbp {cinj}
Cjbn   inj  snbn {cinj}

.option rshunt=1e12 klu
