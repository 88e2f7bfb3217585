* ============================================================================
* frontend.sp: open-loop front end for the offset bench
* ============================================================================
* Included by every segment that enacel.checkpoint writes, after the kit
* header and the leaf cells. The blocks and wire loads are those of
* spice/enacel.sp up to integ1, and DAC1 takes an alternating bit. imb is a
* static imbalance of the sensor's rest capacitances in full scales, added
* to dcfs, and ofs the offset DAC's code, -32 to 31, in two's complement.
* RST_N, PD and the code each start a segment at rst_start, pd_start (0 or
* 1, in VDD) and ofs, and move once, to rst_end, pd_end and ofs_end, at
* trel, tpd and tofs.
.param dcfs       = 0
.param tclk       = 400n
.param clk_delay  = 0
.param vdd_start  = {vdd}
.param iref_start = 10u
.param tramp      = 1n
.param rst_start  = 0
.param trel       = {1.75*tclk}
.param rst_end    = {vdd}
.param pd_start   = 0
.param tpd        = {1.75*tclk}
.param pd_end     = 0
.param ofs        = 0
.param tofs       = 1
.param ofs_end    = 0
.param imb        = 0
.func  ofsbit(code, weight) {vdd*(floor((code + 64)/weight) - 2*floor((code + 64)/(2*weight)))}

.include spice/integ1.sp
.include benches/sensor.sp

* ----------------------------------------------------------------------------
* supply, clock, reset and reference current
* ----------------------------------------------------------------------------
Vsup   vsrc  0     pwl(0 {vdd_start} {tramp} {vdd})
Rsup   vsrc  vdd   0.5
Cdec   vdd   0     2n
Vclk   clks  0     pulse(0 {vdd} {clk_delay} 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clks  clk   50
Vrst   rsts  0     pwl(0 {rst_start} {trel} {rst_start} {trel + 1n} {rst_end})
Rrst   rsts  rstn  50
Iref   vdd   iref  pwl(0 {iref_start} {tramp} 10u)
Rref   vdd   iref  10meg
Vpd    pds   0     pwl(0 {pd_start*vdd} {tpd} {pd_start*vdd} {tpd + 1n} {pd_end*vdd})
Rpd    pds   pd    50

* offset DAC code
Vofs0  ofs0  0     pwl(0 {ofsbit(ofs, 1)}  {tofs} {ofsbit(ofs, 1)}  {tofs + 1n} {ofsbit(ofs_end, 1)})
Vofs1  ofs1  0     pwl(0 {ofsbit(ofs, 2)}  {tofs} {ofsbit(ofs, 2)}  {tofs + 1n} {ofsbit(ofs_end, 2)})
Vofs2  ofs2  0     pwl(0 {ofsbit(ofs, 4)}  {tofs} {ofsbit(ofs, 4)}  {tofs + 1n} {ofsbit(ofs_end, 4)})
Vofs3  ofs3  0     pwl(0 {ofsbit(ofs, 8)}  {tofs} {ofsbit(ofs, 8)}  {tofs + 1n} {ofsbit(ofs_end, 8)})
Vofs4  ofs4  0     pwl(0 {ofsbit(ofs, 16)} {tofs} {ofsbit(ofs, 16)} {tofs + 1n} {ofsbit(ofs_end, 16)})
Vofs5  ofs5  0     pwl(0 {ofsbit(ofs, 32)} {tofs} {ofsbit(ofs, 32)} {tofs + 1n} {ofsbit(ofs_end, 32)})

* ----------------------------------------------------------------------------
* clocks, bias and excitation
* ----------------------------------------------------------------------------
Xclk   clk rstn pd p1 p1b p2 p2b p2e p2eb lat rst rstb pdb vdd 0 clockgen
Xbias  iref vcm ib1 ib2 pd pdb vdd 0 bias
Rib2   ib2   vdd   100k
Xexc   0 p2 pdb exp exn vdd 0 drivers

* ----------------------------------------------------------------------------
* alternating bit into DAC1
* ----------------------------------------------------------------------------
* The bit moves 3 ns after the clock falls, as the comparator output does, and
* reaches the bit register through the comparator's output resistance. Every
* segment starts on an even clock, so the pattern stays in step.
Vbit   bits  0     pulse(0 {vdd} {clk_delay + tclk/2 + 3n} 1n 1n {tclk - 1n} {2*tclk})
Rbit   bits  v     2k
Cbit   v     0     20f
Xreg   v p1 rstb bs bsb vdd 0 bitreg
Xdac1  bs p2 pdb dac1p dac1n vdd 0 drivers wn=0.3u wp=0.9u nlen=1.3u plen=1.2u
+      fingers=1

* ----------------------------------------------------------------------------
* first integrator and sensor at rest
* ----------------------------------------------------------------------------
Xint1  snsp snsn x1p x1n dac1p dac1n vcm ib1 p1 p1b p2 p2b p2e p2eb
+      rst rstb ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 vdd 0 integ1
Xsens  exp exn snsp snsn sensor dc={(dcfs + imb)*39f}

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
XWp1   p1    0 cparasitic c=60f
XWp1b  p1b   0 cparasitic c=60f
XWp2   p2    0 cparasitic c=60f
XWp2b  p2b   0 cparasitic c=60f
XWp2e  p2e   0 cparasitic c=40f
XWp2eb p2eb  0 cparasitic c=40f
XWvcm  vcm   0 cparasitic c=50f
XWd1p  dac1p 0 cparasitic c=20f
XWd1n  dac1n 0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Cint1 at this corner, drawn units, read in the first segment
* ----------------------------------------------------------------------------
Vci    cit 0 pwl(0 0 100n 1)
XCi    cit 0 cap_cmim w=15.725u l=15.725u m=4

.option rshunt=1e12
