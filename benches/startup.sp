Enacel start-up from an unpowered state at +0.5 of full scale
* ============================================================================
* startup.sp: supply ramp from zero, then reset, density at +0.5 FS
* ============================================================================
* The transient starts from the operating point at VDD = 0. The input is
* +0.5 of full scale because a dead first integrator still gives 0.5 at zero
* input. The clock starts with the supply.
.param dcfs  = 0.5
.param tclk  = 400n
.param tramp = {10*tclk}
.param trel  = {11.75*tclk}
.param tstop = {232*tclk + 20n}

.include spice/enacel.sp
.include spice/integ1.sp
.include spice/integ2.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply ramp, clock, reset and reference current
* ----------------------------------------------------------------------------
Vsup   vsrc  0     pwl(0 0 {tramp} {vdd})
Rsup   vsrc  vddi  0.5
Cdec   vddi  0     2n
Vclk   clks  0     pulse(0 {vdd} {tramp} 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clks  CLK   50
Vrst   rsts  0     pwl(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst   rsts  RST_N 50
Iref   vddi  IREF  pwl(0 0 {tramp} 10u)
Rref   vddi  IREF  10meg

* ----------------------------------------------------------------------------
* device and sensor
* ----------------------------------------------------------------------------
Xdut   vddi 0 CLK RST_N IREF EXP EXN SNSP SNSN BS enacel
Xsens  EXP EXN SNSP SNSN sensor dc={dcfs*39f}
Cbs    BS 0 0.2p

.option rshunt=1e12 method=gear
.save v(BS)
.tran 1n {tstop} 0 2n

.control
run
wrdata bs.txt v(BS)
.endc
.end
