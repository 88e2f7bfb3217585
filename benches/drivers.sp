excitation driver edges at 2.34 pF
* ============================================================================
* drivers.sp: excitation edges and q/qb skew
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vph   phs   0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rph   phs   ph    50

* ----------------------------------------------------------------------------
* Excitation instance and loads
* ----------------------------------------------------------------------------
xdut  0 ph exp exn vdd 0  drivers
cexp  exp   0     2.34p
cexn  exn   0     2.34p

.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.05n 800n
.save v(vdd) v(ph) v(exp) v(exn) i(vdd)

.control
run
let vmid = v(vdd)[0]*0.5
let vlow = v(vdd)[0]*0.1
let vhigh = v(vdd)[0]*0.9

* 10 to 90 % edges, second period
meas tran tpr1 when v(exp)=vlow  rise=1 td=400n
meas tran tpr9 when v(exp)=vhigh rise=1 td=400n
meas tran tpf9 when v(exp)=vhigh fall=1 td=400n
meas tran tpf1 when v(exp)=vlow  fall=1 td=400n
meas tran tnr1 when v(exn)=vlow  rise=1 td=400n
meas tran tnr9 when v(exn)=vhigh rise=1 td=400n
meas tran tnf9 when v(exn)=vhigh fall=1 td=400n
meas tran tnf1 when v(exn)=vlow  fall=1 td=400n
let trise_ns = max((tpr9 - tpr1), (tnr9 - tnr1))*1e9
let tfall_ns = max((tpf1 - tpf9), (tnf1 - tnf9))*1e9
print trise_ns tfall_ns

* mid-rail crossing skew, worst of both edges
meas tran tpr when v(exp)=vmid rise=1 td=400n
meas tran tnf when v(exn)=vmid fall=1 td=400n
meas tran tpf when v(exp)=vmid fall=1 td=400n
meas tran tnr when v(exn)=vmid rise=1 td=400n
let skew_ns = max(abs(tpr - tnf), abs(tpf - tnr))*1e9
print skew_ns

* crossing level of exp and exn
let vsum = v(exp) - v(exn)
meas tran tcross when vsum=0 rise=1 td=400n
meas tran vcross find v(exp) at=tcross
let cross_pct = vcross/v(vdd)[0]*100
print cross_pct

* delay from ph and supply power
meas tran tphr when v(ph)=vmid rise=1 td=400n
let delay_ns = (tpr - tphr)*1e9
meas tran idd avg i(vdd) from=400n to=800n
let power_mw = -idd*v(vdd)[0]*1e3
print delay_ns power_mw
.endc
.end
