integ2_step: integ2 step per cycle, DAC step and overshoot
* ============================================================================
* integ2_step.sp: integ2 transient with constant x1 and DAC
* ============================================================================
.include spice/integ2.sp

* ----------------------------------------------------------------------------
* supplies, bias and x1
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vdd/2}

Ibq    ibq    0      10u
Rbq    ibq    0      100meg
Ibd    ibd    0      10u
Rbd    ibd    0      100meg

* x1 = +50 mV through the first integrator's output resistance
Vx1p   x1ps   0      {vdd/2 + 0.025}
Vx1n   x1ns   0      {vdd/2 - 0.025}
Rx1p   x1ps   x1p    1k
Rx1n   x1ns   x1n    1k

* ----------------------------------------------------------------------------
* clocks, 2.5 MHz
* ----------------------------------------------------------------------------
* p1 is high from 5 to 199 ns and p2 from 205 to 399 ns of each 400 ns cycle,
* with 4 ns gaps. Early phases fall 1.5 ns ahead of their late phases.
Vp1    p1     0      pulse(0 {vdd} 4n   1n 1n 194n   400n)
Vp1b   p1b    0      pulse({vdd} 0 4n   1n 1n 194n   400n)
Vp1e   p1e    0      pulse(0 {vdd} 4n   1n 1n 192.5n 400n)
Vp1eb  p1eb   0      pulse({vdd} 0 4n   1n 1n 192.5n 400n)
Vp2    p2     0      pulse(0 {vdd} 204n 1n 1n 194n   400n)
Vp2b   p2b    0      pulse({vdd} 0 204n 1n 1n 194n   400n)
Vp2e   p2e    0      pulse(0 {vdd} 204n 1n 1n 192.5n 400n)
Vp2eb  p2eb   0      pulse({vdd} 0 204n 1n 1n 192.5n 400n)

* reset released in p2 of the first cycle
Vrst   rst    0      pwl(0 {vdd} 300n {vdd} 301n 0)
Vrstb  rstb   0      pwl(0 0 300n 0 301n {vdd})

* DAC levels
* The quiet instance holds both plates at VSS. The toggling one moves its
* plates 2 ns into every p1, so the DAC adds 2 VDD Cref2/Ci2 in odd cycles and
* takes it away in even ones, which keeps x2 inside its range.
Vdq    dacq   0      0
Vdacp  dacp   0      pulse(0 {vdd} 6n 1n 1n 399n 800n)
Vdacn  dacn   0      pulse({vdd} 0 6n 1n 1n 399n 800n)

* ----------------------------------------------------------------------------
* integrators under test, each loaded by the comparator (about 20 fF)
* ----------------------------------------------------------------------------
Xq     x1p x1n x2qp x2qn dacq dacq vcm ibq p1 p1b p1e p1eb p2 p2b p2e p2eb
+      rst rstb vdd 0 integ2
XClqp  x2qp   0      cap_cmim w=3.6u l=3.6u
XClqn  x2qn   0      cap_cmim w=3.6u l=3.6u

Xd     x1p x1n x2dp x2dn dacp dacn vcm ibd p1 p1b p1e p1eb p2 p2b p2e p2eb
+      rst rstb vdd 0 integ2
XCldp  x2dp   0      cap_cmim w=3.6u l=3.6u
XCldn  x2dn   0      cap_cmim w=3.6u l=3.6u

.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(x2qp) v(x2qn) v(x2dp) v(x2dn) v(x1p) v(x1n)
tran 0.1n 4.4u

let x2q = v(x2qp) - v(x2qn)
let x2d = v(x2dp) - v(x2dn)
let x1  = v(x1p) - v(x1n)

* x2 held late in p2, after integrations 0 to 10
let xq = vector(11)
let xd = vector(11)
let k = 0
while k < 11
  let tk = 390e-9 + 400e-9*k
  unlet sq sd
  meas tran sq find x2q at=$&tk
  meas tran sd find x2d at=$&tk
  let xq[k] = sq
  let xd[k] = sd
  let k = k + 1
end
meas tran x1v find x1 at=4390n

* per-cycle steps, DAC sign +1 in odd cycles
let sign = vector(10)
let s = 1
let k = 0
while k < 10
  let sign[k] = s
  let s = -s
  let k = k + 1
end
let stepq = xq[1,10] - xq[0,9]
let stepd = xd[1,10] - xd[0,9]

let a2_meas  = mean(stepq) / x1v
let dac_step = mean(sign * (stepd - stepq))
let b2_meas  = dac_step / a2_meas

* overshoot of the fifth integration, p1 from 2004 to 2199 ns
meas tran qs find x2q at=1990n
meas tran qe find x2q at=2198n
meas tran qm max  x2q from=2004n to=2198n
meas tran ds find x2d at=1990n
meas tran de find x2d at=2198n
meas tran dm max  x2d from=2004n to=2198n
let over_q = 100 * (qm - qe) / (qe - qs)
let over_d = 100 * (dm - de) / (de - ds)
compose over_all values $&over_q $&over_d
let overshoot_pct = vecmax(over_all)

print dac_step over_q over_d
print a2_meas b2_meas overshoot_pct
.endc
.end
