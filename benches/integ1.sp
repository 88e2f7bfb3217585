Enacel first integrator, retention and step response in each phase
* ============================================================================
* integ1.sp: integ1 retention per cycle and step overshoot
* ============================================================================
* Two copies of integ1 run from one clockgen. In cycle 2 a bench capacitor
* puts x1 = +0.25 V on one and -0.25 V on the other, then no charge enters for
* 20 cycles. The difference of the copies cancels charge injection that does
* not depend on x1, so what is left is the leak.
.param tclk = 400n
.param cinj = 187f
.include spice/integ1.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply, clock, reset and bias
* ----------------------------------------------------------------------------
Vsup   vsrc 0    {vdd}
Rsup   vsrc vdd  0.5
Vclk   clks 0    pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clks clk  50
Vrst   rsts 0    pwl(0 0 {1.75*tclk} 0 {1.75*tclk + 1n} {vdd})
Rrst   rsts rstn 50
Irefa  vdd  irefa 10u
Irefb  vdd  irefb 10u
Xbiasa irefa vcma ib1a ib2a vdd 0 bias
Xbiasb irefb vcmb ib1b ib2b vdd 0 bias
Rib2a  ib2a vdd  100k
Rib2b  ib2b vdd  100k
Xclk   clk rstn p1 p1b p1e p1eb p2 p2b p2e p2eb lat rst rstb vdd 0 clockgen

* ----------------------------------------------------------------------------
* copies, excitation and DAC plates held still
* ----------------------------------------------------------------------------
Vlo    lo 0 0
Vhi    hi 0 {vdd}
Xia    snap snan xap xan lo hi vcma ib1a p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 integ1
Xib    snbp snbn xbp xbn lo hi vcmb ib1b p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 integ1
Xsa    lo hi snap snan sensor
Xsb    lo hi snbp snbn sensor

* ----------------------------------------------------------------------------
* charge step in the p2 of cycle 2
* ----------------------------------------------------------------------------
Vinj   inj  0 pwl(0 0 {2.5*tclk + 15n} 0 {2.5*tclk + 18n} 1)
Vinjb  injb 0 pwl(0 0 {2.5*tclk + 15n} 0 {2.5*tclk + 18n} -1)
Cjap   inj  snap {cinj}
Cjan   injb snan {cinj}
Cjbp   injb snbp {cinj}
Cjbn   inj  snbn {cinj}

.option rshunt=1e12 klu
.save v(xap) v(xan) v(xbp) v(xbn)
.tran 1n 9.198u 0 20n

.control
run
let xa = v(xap) - v(xan)
let xb = v(xbp) - v(xbn)
let xd = (xa - xb)/2
meas tran x_start  find xd at=1.197u
meas tran x_end    find xd at=9.197u
let retention = (x_end/x_start)^(1/20)
print x_start x_end retention

* p2 of cycle 3: the output steps from the auto-zero level back to x1
meas tran p2_from find xa at=1.39u
meas tran p2_peak max  xa from=1.40u to=1.597u
meas tran p2_to   find xa at=1.597u
let overshoot_p2_pct = 100*(p2_peak - p2_to)/(p2_to - p2_from)

* p1 of cycle 4: the output steps from x1 to the auto-zero level
meas tran p1_from find xa at=1.597u
meas tran p1_low  min  xa from=1.60u to=1.79u
meas tran p1_to   find xa at=1.79u
let overshoot_p1_pct = 100*(p1_to - p1_low)/(p1_from - p1_to)
print overshoot_p1_pct overshoot_p2_pct
.endc
.end
