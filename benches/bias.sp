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
xdut  iref vcm ib1 ib2 0 vdd vdd 0  bias
vsw   sw    0     pulse(0 0.5 600n 1n 1n 199n 400n)
csw   sw    vcm   0.3p

.option method=gear reltol=1e-4 rshunt=1e12
.tran 1n 2u
.save v(vdd) v(vcm) v(sw) i(vdd) i(vib1) i(vib2)

* ----------------------------------------------------------------------------
* Mirror and cascode operating points
* ----------------------------------------------------------------------------
* Names follow the schematic netlist. A drawn bias block renumbers its
* devices, so this bench then needs --schematic or the extracted names.
.save @n.xdut.xmmr.nsg13_hv_nmos[vds] @n.xdut.xmmr.nsg13_hv_nmos[vdss]
.save @n.xdut.xmm1.nsg13_hv_nmos[vds] @n.xdut.xmm1.nsg13_hv_nmos[vdss]
.save @n.xdut.xmm2.nsg13_hv_nmos[vds] @n.xdut.xmm2.nsg13_hv_nmos[vdss]
.save @n.xdut.xmm3.nsg13_hv_nmos[vds] @n.xdut.xmm3.nsg13_hv_nmos[vdss]
.save @n.xdut.xmns.nsg13_hv_nmos[vds] @n.xdut.xmns.nsg13_hv_nmos[vdss]
.save @n.xdut.xmcr.nsg13_hv_nmos[vds] @n.xdut.xmcr.nsg13_hv_nmos[vdss]
.save @n.xdut.xmc1.nsg13_hv_nmos[vds] @n.xdut.xmc1.nsg13_hv_nmos[vdss]
.save @n.xdut.xmc2.nsg13_hv_nmos[vds] @n.xdut.xmc2.nsg13_hv_nmos[vdss]
.save @n.xdut.xmc3.nsg13_hv_nmos[vds] @n.xdut.xmc3.nsg13_hv_nmos[vdss]
.save @n.xdut.xmcs.nsg13_hv_nmos[vds] @n.xdut.xmcs.nsg13_hv_nmos[vdss]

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

* Vds - Vdsat, with Vdsat taken as the PSP vdss of each device
let hmr = @n.xdut.xmmr.nsg13_hv_nmos[vds] - @n.xdut.xmmr.nsg13_hv_nmos[vdss]
let hm1 = @n.xdut.xmm1.nsg13_hv_nmos[vds] - @n.xdut.xmm1.nsg13_hv_nmos[vdss]
let hm2 = @n.xdut.xmm2.nsg13_hv_nmos[vds] - @n.xdut.xmm2.nsg13_hv_nmos[vdss]
let hm3 = @n.xdut.xmm3.nsg13_hv_nmos[vds] - @n.xdut.xmm3.nsg13_hv_nmos[vdss]
let hns = @n.xdut.xmns.nsg13_hv_nmos[vds] - @n.xdut.xmns.nsg13_hv_nmos[vdss]
let hcr = @n.xdut.xmcr.nsg13_hv_nmos[vds] - @n.xdut.xmcr.nsg13_hv_nmos[vdss]
let hc1 = @n.xdut.xmc1.nsg13_hv_nmos[vds] - @n.xdut.xmc1.nsg13_hv_nmos[vdss]
let hc2 = @n.xdut.xmc2.nsg13_hv_nmos[vds] - @n.xdut.xmc2.nsg13_hv_nmos[vdss]
let hc3 = @n.xdut.xmc3.nsg13_hv_nmos[vds] - @n.xdut.xmc3.nsg13_hv_nmos[vdss]
let hcs = @n.xdut.xmcs.nsg13_hv_nmos[vds] - @n.xdut.xmcs.nsg13_hv_nmos[vdss]

* smallest of each group at every time point, min(a, b) = (a + b - |a - b|)/2
let mirror = (hmr + hm1 - abs(hmr - hm1))/2
let mirror = (mirror + hm2 - abs(mirror - hm2))/2
let mirror = (mirror + hm3 - abs(mirror - hm3))/2
let mirror = (mirror + hns - abs(mirror - hns))/2
let cascode = (hcr + hc1 - abs(hcr - hc1))/2
let cascode = (cascode + hc2 - abs(cascode - hc2))/2
let cascode = (cascode + hc3 - abs(cascode - hc3))/2
let cascode = (cascode + hcs - abs(cascode - hcs))/2

* settled windows at each pin voltage, 50 ns or more after any vcm dump
meas tran hmir_mid min mirror from=450n to=550n
meas tran hmir_lo min mirror from=1.45u to=1.5u
meas tran hmir_hi min mirror from=1.95u to=2u
meas tran hcas_mid min cascode from=450n to=550n
meas tran hcas_lo min cascode from=1.45u to=1.5u
meas tran hcas_hi min cascode from=1.95u to=2u
let hmir = (hmir_mid + hmir_lo - abs(hmir_mid - hmir_lo))/2
let headroom_v = (hmir + hmir_hi - abs(hmir - hmir_hi))/2
let hcas = (hcas_mid + hcas_lo - abs(hcas_mid - hcas_lo))/2
let cascode_headroom_v = (hcas + hcas_hi - abs(hcas - hcas_hi))/2
print headroom_v cascode_headroom_v
.endc
.end
