* ============================================================================
* modulator.sp: whole-modulator fixture for the checkpointed runs
* ============================================================================
* Included by every segment that enacel.checkpoint writes, after the kit
* header and the leaf cells. The segment sets the stimulus parameters below,
* so one fixture serves a run from reset and a start-up from a dead supply.
.param dcfs       = 0
.param tclk       = 400n
.param clk_delay  = 0
.param vdd_start  = {vdd}
.param iref_start = 10u
.param tramp      = 1n
.param rst_start  = 0
.param trel       = {1.75*tclk}

.include spice/enacel.sp
.include spice/integ1.sp
.include spice/integ2.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply, clock, reset and reference current
* ----------------------------------------------------------------------------
Vsup   vsrc  0     pwl(0 {vdd_start} {tramp} {vdd})
Rsup   vsrc  vddi  0.5
Cdec   vddi  0     2n
Vclk   clks  0     pulse(0 {vdd} {clk_delay} 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clks  CLK   50
Vrst   rsts  0     pwl(0 {rst_start} {trel} {rst_start} {trel + 1n} {vdd})
Rrst   rsts  RST_N 50
Iref   vddi  IREF  pwl(0 {iref_start} {tramp} 10u)
Rref   vddi  IREF  10meg

* ----------------------------------------------------------------------------
* device and sensor
* ----------------------------------------------------------------------------
Xdut   vddi 0 CLK RST_N IREF EXP EXN SNSP SNSN BS enacel
Xsens  EXP EXN SNSP SNSN sensor dc={dcfs*39f}
Cbs    BS 0 0.2p

* ----------------------------------------------------------------------------
* Cref1 at this corner, read in the first segment
* ----------------------------------------------------------------------------
Vcr    crt 0 pwl(0 0 100n 1)
XCr    crt 0 cap_cmim w=5.05u l=5.05u

.option rshunt=1e12
