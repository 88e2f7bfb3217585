bias currents, vcm and power
* ============================================================================
* bias.sp: sink currents over the pin range, vcm recovery, power
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and pin voltages
* ----------------------------------------------------------------------------
* The sink pins step from 2.0 V to 1.0 V and then to VDD - 0.3 V.
vdd   vdd   0     {vdd}
iiref vdd   iref  10u
vib1  ib1   0     pwl(0 2.0 1u 2.0 1.001u 1.0 1.5u 1.0 1.501u {vdd-0.3})
vib2  ib2   0     pwl(0 2.0 1u 2.0 1.001u 1.0 1.5u 1.0 1.501u {vdd-0.3})

* ----------------------------------------------------------------------------
* Device under test and a switched-capacitor load on vcm
* ----------------------------------------------------------------------------
* 0.3 pF stepped by 0.5 V dumps 150 fC on vcm at each edge.
xdut  iref vcm ib1 ib2 vdd 0  bias
vsw   sw    0     pulse(0 0.5 600n 1n 1n 199n 400n)
csw   sw    vcm   0.3p

.option method=gear reltol=1e-4 rshunt=1e12
.tran 1n 2u
.save v(vdd) v(vcm) v(sw) i(vdd) i(vib1) i(vib2)

.control
run

* nominal operating point, before the first dump
meas tran vcm_v find v(vcm) at=550n
meas tran i1 find i(vib1) at=550n
meas tran i2 find i(vib2) at=550n
let ib1_ua = -i1*1e6
let ib2_ua = -i2*1e6
meas tran idd avg i(vdd) from=300n to=550n
let power_mw = -idd*v(vdd)[0]*1e3
print ib1_ua ib2_ua power_mw

* pin range
meas tran i1lo find i(vib1) at=1.45u
meas tran i2lo find i(vib2) at=1.45u
meas tran i1hi find i(vib1) at=1.95u
meas tran i2hi find i(vib2) at=1.95u
let ib1_lo_ua = -i1lo*1e6
let ib2_lo_ua = -i2lo*1e6
let ib1_hi_ua = -i1hi*1e6
let ib2_hi_ua = -i2hi*1e6
print ib1_lo_ua ib2_lo_ua ib1_hi_ua ib2_hi_ua

* vcm step and its error 20 ns and 50 ns after the dump
meas tran vpk max v(vcm) from=600n to=640n
meas tran v20 find v(vcm) at=621n
meas tran v50 find v(vcm) at=651n
let vcm_step_mv = (vpk - vcm_v)*1e3
let vcm_err20_mv = (v20 - vcm_v)*1e3
let vcm_err50_mv = (v50 - vcm_v)*1e3
print vcm_step_mv vcm_err20_mv vcm_err50_mv
.endc
.end
