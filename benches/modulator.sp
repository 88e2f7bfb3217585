Enacel modulator at one input, 20 + 200 clocks after reset
* ============================================================================
* modulator.sp: whole modulator on transistors, density and power
* ============================================================================
.param dcfs  = 0
.param tclk  = 400n
.param trel  = {1.75*tclk}
.param tstop = {222*tclk + 20n}

.include spice/enacel.sp
.include spice/integ1.sp
.include spice/integ2.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply, clock, reset and reference current
* ----------------------------------------------------------------------------
Vsup   vsrc  0     {vdd}
Rsup   vsrc  vddi  0.5
Cdec   vddi  0     2n
Vclk   clks  0     pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clks  CLK   50
Vrst   rsts  0     pwl(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst   rsts  RST_N 50
Iref   vddi  IREF  10u
Rref   vddi  IREF  10meg

* ----------------------------------------------------------------------------
* device and sensor
* ----------------------------------------------------------------------------
Xdut   vddi 0 CLK RST_N IREF EXP EXN SNSP SNSN BS enacel
Xsens  EXP EXN SNSP SNSN sensor dc={dcfs*39f}
Cbs    BS 0 0.2p

* ----------------------------------------------------------------------------
* Cref1 at this corner
* ----------------------------------------------------------------------------
Vcr    crt 0 pwl(0 0 100n 1)
XCr    crt 0 cap_cmim w=5.05u l=5.05u

.option rshunt=1e12 method=gear
.save v(BS) v(vsrc) i(Vsup) i(Vcr)
.tran 1n {tstop} 0 2n

.control
run
let psup = -v(vsrc)*i(Vsup)
meas tran pavg avg psup  from=8.8u to=88.8u
meas tran icr  avg i(Vcr) from=20n to=90n
let power_mw = pavg*1e3
let cref1_ff = -icr/1e7*1e15
print power_mw cref1_ff
wrdata bs.txt v(BS)
.endc
.end
