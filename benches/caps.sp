caps
* ============================================================================
* caps.sp: loop capacitors at the corner
* ============================================================================
.param vdd=3.3

* ----------------------------------------------------------------------------
* 1 V in 100 ns across each capacitor
* ----------------------------------------------------------------------------
Vramp ramp 0     pwl(0 0 10n 0 110n 1)
Vcs2  ramp tcs2   0
Vcr2  ramp tcref2 0
Vci2  ramp tci2   0

* drawn capacitors
* The instances are copied here from integ2 by the model bench, so that the
* model follows the drawn sizes. Cref1, Cint1 and the offset DAC's step come
* from ramps on the first integrator's network.

* ----------------------------------------------------------------------------
* capacitance from the mean ramp current
* ----------------------------------------------------------------------------
.control
tran 0.5n 110n
meas tran ics2 avg i(vcs2) from=30n to=100n
meas tran icr2 avg i(vcr2) from=30n to=100n
meas tran ici2 avg i(vci2) from=30n to=100n
let cs2_ff = ics2*100n*1e15
let cref2_ff = icr2*100n*1e15
let ci2_ff = ici2*100n*1e15
print cs2_ff cref2_ff ci2_ff
.endc
.end
