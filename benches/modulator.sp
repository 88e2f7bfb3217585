* ============================================================================
* modulator.sp: whole-modulator fixture for the checkpointed runs
* ============================================================================
* Included by every segment that enacel.checkpoint writes, after the kit
* header and the leaf cells. The segment sets the stimulus parameters below,
* so one fixture serves a run from reset and a start-up from a dead supply.
* PD starts at pd_start (0 or 1, in VDD) and moves to pd_end at tpd. ofs is
* the offset DAC's code, -32 to 31, set on OFS5 to OFS0 in two's complement.
.param dcfs       = 0
.param tclk       = 400n
.param clk_delay  = 0
.param vdd_start  = {vdd}
.param iref_start = 10u
.param tramp      = 1n
.param rst_start  = 0
.param trel       = {1.75*tclk}
.param pd_start   = 0
.param tpd        = {1.75*tclk}
.param pd_end     = 0
.param ofs        = 0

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
Iref   vddi  irefs pwl(0 {iref_start} {tramp} 10u)
Rref   vddi  irefs 10meg
Viref  irefs IREF  0
Vpd    pds   0     pwl(0 {pd_start*vdd} {tpd} {pd_start*vdd} {tpd + 1n} {pd_end*vdd})
Rpd    pds   PD    50

* offset DAC code, static
Vofs0  OFS0  0     {vdd*(floor((ofs + 64) / 1) - 2*floor((ofs + 64) / 2))}
Vofs1  OFS1  0     {vdd*(floor((ofs + 64) / 2) - 2*floor((ofs + 64) / 4))}
Vofs2  OFS2  0     {vdd*(floor((ofs + 64) / 4) - 2*floor((ofs + 64) / 8))}
Vofs3  OFS3  0     {vdd*(floor((ofs + 64) / 8) - 2*floor((ofs + 64) / 16))}
Vofs4  OFS4  0     {vdd*(floor((ofs + 64) / 16) - 2*floor((ofs + 64) / 32))}
Vofs5  OFS5  0     {vdd*(floor((ofs + 64) / 32) - 2*floor((ofs + 64) / 64))}

* ----------------------------------------------------------------------------
* device and sensor
* ----------------------------------------------------------------------------
Xdut   vddi 0 CLK RST_N PD IREF EXP EXN SNSP SNSN BS
+      OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 enacel
Xsens  EXP EXN SNSP SNSN sensor dc={dcfs*39f}
Cbs    BS 0 0.2p

* ----------------------------------------------------------------------------
* Cref1 at this corner, drawn units, read in the first segment
* ----------------------------------------------------------------------------
Vcr    crt 0 pwl(0 0 100n 1)
XCr    crt 0 cap_cmim w=3.555u l=3.555u m=2

.option rshunt=1e12
