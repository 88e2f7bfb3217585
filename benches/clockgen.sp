clockgen non-overlap and edge timing
* ============================================================================
* clockgen.sp: non-overlap, early lead and edge timing
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vclk  clks  0  pulse(0 {vdd} 50n 1n 1n 199n 400n)
rclk  clks  clk  50
vrst  rstn  0  pwl(0 0 300n 0 301n {vdd})

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
xdut  clk rstn 0 p1 p1b p2 p2b p2e p2eb lat rst rstb pdb vdd 0  clockgen
cp1   p1    0  0.4p
cp1b  p1b   0  0.4p
cp2   p2    0  0.4p
cp2b  p2b   0  0.4p
cp2e  p2e   0  0.4p
cp2eb p2eb  0  0.4p
clat  lat   0  50f
crst  rst   0  0.3p
crstb rstb  0  0.3p

* Without rshunt the operating point of the cross-coupled gates fails at the
* fast corner.
.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.05n 900n
.save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p2e) v(p2eb) v(lat) v(rst) v(rstb) i(vdd)

.control
run
let vmid = v(vdd)[0]*0.5
let vlow = v(vdd)[0]*0.1
let vhigh = v(vdd)[0]*0.9

* non-overlap, second clock cycle
meas tran tp1f  when v(p1)=vmid  fall=1 td=600n
meas tran tp2r  when v(p2)=vmid  rise=1 td=600n
meas tran tp2er when v(p2e)=vmid rise=1 td=600n
meas tran tp2f  when v(p2)=vmid  fall=1 td=600n
meas tran tp1r  when v(p1)=vmid  rise=1 td=600n
meas tran tp2ef when v(p2e)=vmid fall=1 td=600n
meas tran tlatr when v(lat)=vmid rise=1 td=600n
meas tran tlatf when v(lat)=vmid fall=1 td=600n
let p1f_p2er_ns = (tp2er - tp1f)*1e9
let gap12_ns = (tp2r - tp1f)*1e9
let gap21_ns = (tp1r - tp2f)*1e9
let early_lead2_ns = (tp2f - tp2ef)*1e9
let lat_after_p1_ns = (tlatr - tp1f)*1e9
let lat_before_p2f_ns = (tp2f - tlatf)*1e9
print p1f_p2er_ns gap12_ns gap21_ns early_lead2_ns lat_after_p1_ns lat_before_p2f_ns

* complement alignment and edges
meas tran tp1bf when v(p1b)=vmid fall=1 td=600n
meas tran tp1br when v(p1b)=vmid rise=1 td=600n
meas tran tp2br when v(p2b)=vmid rise=1 td=600n
let skew_p1r_ns = (tp1bf - tp1r)*1e9
let skew_p1f_ns = (tp1br - tp1f)*1e9
let skew_p2f_ns = (tp2br - tp2f)*1e9
meas tran tr1 when v(p1)=vlow rise=1 td=600n
meas tran tr9 when v(p1)=vhigh rise=1 td=600n
meas tran tf9 when v(p1b)=vhigh fall=1 td=600n
meas tran tf1 when v(p1b)=vlow fall=1 td=600n
let p1_rise_ns = (tr9 - tr1)*1e9
let p1b_fall_ns = (tf1 - tf9)*1e9
print skew_p1r_ns skew_p1f_ns skew_p2f_ns p1_rise_ns p1b_fall_ns

* reset skew and supply power
meas tran trstf when v(rst)=vmid fall=1
meas tran trstbr when v(rstb)=vmid rise=1
let rst_skew_ns = (trstbr - trstf)*1e9
meas tran idd avg i(vdd) from=450n to=850n
let power_mw = -idd*v(vdd)[0]*1e3
print rst_skew_ns power_mw

* rising skew of the early and late phase 2
let rise_e2_ns = (tp2er - tp2r)*1e9
print rise_e2_ns

* simulator effort
rusage totiter traniter tranpoints trantime time
.endc
.end
