caps
* ============================================================================
* caps.sp: loop capacitors at the corner
* ============================================================================
.param vdd=3.3

* ----------------------------------------------------------------------------
* 1 V in 100 ns across each capacitor
* ----------------------------------------------------------------------------
Vramp ramp 0     pwl(0 0 10n 0 110n 1)
Vcr1  ramp tcref1 0
Vci1  ramp tcint1 0
Vcs2  ramp tcs2   0
Vcr2  ramp tcref2 0
Vci2  ramp tci2   0
Vofs  ramp tofs_step 0

* drawn capacitors
* The instances are copied here from integ1, integ2 and the offset DAC's
* smallest unit by the model bench, so that the model follows the drawn
* sizes.

* ----------------------------------------------------------------------------
* capacitance from the mean ramp current
* ----------------------------------------------------------------------------
.control
tran 0.5n 110n
meas tran icr1 avg i(vcr1) from=30n to=100n
meas tran ici1 avg i(vci1) from=30n to=100n
meas tran ics2 avg i(vcs2) from=30n to=100n
meas tran icr2 avg i(vcr2) from=30n to=100n
meas tran ici2 avg i(vci2) from=30n to=100n
meas tran iofs avg i(vofs) from=30n to=100n
let cref1_ff = icr1*100n*1e15
let cint1_ff = ici1*100n*1e15
let cs2_ff = ics2*100n*1e15
let cref2_ff = icr2*100n*1e15
let ci2_ff = ici2*100n*1e15
let ofs_step_ff = iofs*100n*1e15
print cref1_ff cint1_ff cs2_ff cref2_ff ci2_ff ofs_step_ff
.endc
.end
