excitation and DAC1 driver edges
* ============================================================================
* drivers.sp: excitation and DAC1 edges, q/qb skew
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
xdut  0 ph vdd exp exn vdd 0  drivers
cexp  exp   0     2.34p
cexn  exn   0     2.34p

* ----------------------------------------------------------------------------
* DAC1 instances, both data levels, and their plate loads
* ----------------------------------------------------------------------------
* A supply of their own keeps power_mw to the excitation driver.
vdac  vdac  0     {vdd}
xdlo  0    ph vdac dlp dln vdac 0  drivers wn=0.3u wp=0.9u nlen=1.3u plen=1.2u fingers=1
xdhi  vdac ph vdac dhp dhn vdac 0  drivers wn=0.3u wp=0.9u nlen=1.3u plen=1.2u fingers=1
xclp  dlp   0     cap_cmim w=5.05u l=5.05u
xcln  dln   0     cap_cmim w=5.05u l=5.05u
xchp  dhp   0     cap_cmim w=5.05u l=5.05u
xchn  dhn   0     cap_cmim w=5.05u l=5.05u
cwlp  dlp   0     20f
cwln  dln   0     20f
cwhp  dhp   0     20f
cwhn  dhn   0     20f

.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.05n 800n
.save v(vdd) v(ph) v(exp) v(exn) v(dlp) v(dln) v(dhp) v(dhn) i(vdd)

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

* ----------------------------------------------------------------------------
* DAC1 against the excitation
* ----------------------------------------------------------------------------
* Every rising and falling plate edge of the four DAC1 outputs is compared
* with the excitation edge of the same direction.
meas tran tphf when v(ph)=vmid fall=1 td=400n
let exc_rise_ns = (tpr - tphr)*1e9
let exc_fall_ns = (tnf - tphr)*1e9
let exc_rise2_ns = (tnr - tphf)*1e9
let exc_fall2_ns = (tpf - tphf)*1e9

meas tran tdlpr1 when v(dlp)=vlow  rise=1 td=400n
meas tran tdlpr9 when v(dlp)=vhigh rise=1 td=400n
meas tran tdlpf9 when v(dlp)=vhigh fall=1 td=400n
meas tran tdlpf1 when v(dlp)=vlow  fall=1 td=400n
meas tran tdlnr1 when v(dln)=vlow  rise=1 td=400n
meas tran tdlnr9 when v(dln)=vhigh rise=1 td=400n
meas tran tdlnf9 when v(dln)=vhigh fall=1 td=400n
meas tran tdlnf1 when v(dln)=vlow  fall=1 td=400n
meas tran tdhpr1 when v(dhp)=vlow  rise=1 td=400n
meas tran tdhpr9 when v(dhp)=vhigh rise=1 td=400n
meas tran tdhpf9 when v(dhp)=vhigh fall=1 td=400n
meas tran tdhpf1 when v(dhp)=vlow  fall=1 td=400n
meas tran tdhnr1 when v(dhn)=vlow  rise=1 td=400n
meas tran tdhnr9 when v(dhn)=vhigh rise=1 td=400n
meas tran tdhnf9 when v(dhn)=vhigh fall=1 td=400n
meas tran tdhnf1 when v(dhn)=vlow  fall=1 td=400n
let dac1_trise_ns = max(max(tdlpr9 - tdlpr1, tdlnr9 - tdlnr1), max(tdhpr9 - tdhpr1, tdhnr9 - tdhnr1))*1e9
let dac1_tfall_ns = max(max(tdlpf1 - tdlpf9, tdlnf1 - tdlnf9), max(tdhpf1 - tdhpf9, tdhnf1 - tdhnf9))*1e9
let dac1_trise_min_ns = min(min(tdlpr9 - tdlpr1, tdlnr9 - tdlnr1), min(tdhpr9 - tdhpr1, tdhnr9 - tdhnr1))*1e9
let dac1_tfall_min_ns = min(min(tdlpf1 - tdlpf9, tdlnf1 - tdlnf9), min(tdhpf1 - tdhpf9, tdhnf1 - tdhnf9))*1e9
let exc_trise_min_ns = min((tpr9 - tpr1), (tnr9 - tnr1))*1e9
let exc_tfall_min_ns = min((tpf1 - tpf9), (tnf1 - tnf9))*1e9
let dac1_edge_ns = max(max(abs(dac1_trise_ns - exc_trise_min_ns), abs(dac1_trise_min_ns - trise_ns)), max(abs(dac1_tfall_ns - exc_tfall_min_ns), abs(dac1_tfall_min_ns - tfall_ns)))
print dac1_trise_ns dac1_tfall_ns dac1_edge_ns

* mid-rail crossing from ph, rising ph then falling ph
meas tran tdlpr when v(dlp)=vmid rise=1 td=400n
meas tran tdlnf when v(dln)=vmid fall=1 td=400n
meas tran tdlpf when v(dlp)=vmid fall=1 td=400n
meas tran tdlnr when v(dln)=vmid rise=1 td=400n
meas tran tdhpf when v(dhp)=vmid fall=1 td=400n
meas tran tdhnr when v(dhn)=vmid rise=1 td=400n
meas tran tdhpr when v(dhp)=vmid rise=1 td=400n
meas tran tdhnf when v(dhn)=vmid fall=1 td=400n
let dac1_rise_ns = (tdlpr - tphr)*1e9
let dac1_fall_ns = (tdlnf - tphr)*1e9
let dac1_rise2_ns = (tdlnr - tphf)*1e9
let dac1_fall2_ns = (tdlpf - tphf)*1e9
let dac1_rise3_ns = (tdhnr - tphr)*1e9
let dac1_fall3_ns = (tdhpf - tphr)*1e9
let dac1_rise4_ns = (tdhpr - tphf)*1e9
let dac1_fall4_ns = (tdhnf - tphf)*1e9
print exc_rise_ns exc_fall_ns exc_rise2_ns exc_fall2_ns
print dac1_rise_ns dac1_fall_ns dac1_rise2_ns dac1_fall2_ns
print dac1_rise3_ns dac1_fall3_ns dac1_rise4_ns dac1_fall4_ns
let cross_a = max(abs(dac1_rise_ns - exc_rise_ns), abs(dac1_fall_ns - exc_fall_ns))
let cross_b = max(abs(dac1_rise2_ns - exc_rise2_ns), abs(dac1_fall2_ns - exc_fall2_ns))
let cross_c = max(abs(dac1_rise3_ns - exc_rise_ns), abs(dac1_fall3_ns - exc_fall_ns))
let cross_d = max(abs(dac1_rise4_ns - exc_rise2_ns), abs(dac1_fall4_ns - exc_fall2_ns))
let dac1_cross_ns = max(max(cross_a, cross_b), max(cross_c, cross_d))
print dac1_cross_ns
.endc
.end
