integ2_step: integ2 step per cycle, DAC step and overshoot
* ============================================================================
* integ2_step.sp: integ2 transient with constant x1, clocked by clockgen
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
* clock, reset and phases
* ----------------------------------------------------------------------------
* CLK rises at 50 ns and every 400 ns after, so p1 runs from about 57 to
* 253 ns and p2 from about 257 to 453 ns of each cycle. Reset is released in
* the p2 of the first cycle.
Vclk   clks   0      pulse(0 {vdd} 50n 1n 1n 199n 400n)
Rclk   clks   clk    50                $ clock source impedance
Vrst   rsts   0      pwl(0 0 300n 0 301n {vdd})
Rrst   rsts   rstn   50                $ same as the clock
Xclk   clk rstn 0 p1 p1b p2 p2b p2e p2eb lat rst rstb pdb vdd 0 clockgen

* The clockgen bench's phase loads stand for the first integrator and the
* wiring.
Cp1    p1     0      0.4p
Cp1b   p1b    0      0.4p
Cp2    p2     0      0.4p
Cp2b   p2b    0      0.4p
Cp2e   p2e    0      0.4p
Cp2eb  p2eb   0      0.4p
Crst   rst    0      0.3p
Crstb  rstb   0      0.3p

* ----------------------------------------------------------------------------
* DAC2 bits and plates
* ----------------------------------------------------------------------------
* The comparator decides at every CLK fall on an input set 100 ns earlier,
* and its bits alternate 0 1 0 1 from the first decision at 250 ns. The
* toggling instance's DAC therefore adds 2 VDD Cref2/Ci2 to x2 in odd cycles
* and takes it away in even ones, which keeps x2 inside its range.
Vdif   vd     0      pulse(-10m 10m 550n 1n 1n 399n 800n)   $ far above the comparator offset
Bp     inps   0      v = v(vdd)/2 + v(vd)/2
Bn     inns   0      v = v(vdd)/2 - v(vd)/2
Rinp   inps   inp    10k               $ 4 ns input settling with Cinp
Rinn   inns   inn    10k
Cinp   inp    0      0.4p              $ as in the DAC2 timing bench
Cinn   inn    0      0.4p
Xcmp   inp inn lat v vb vdd 0 comparator
Xreg   v p1 rstn bs bsb vdd 0 bitreg

* plates wired as in the modulator
Xmuxd  vb v bs bsb p2 dacp dacn vdd 0 platemux

* The quiet instance's multiplexer has every data input low, so it holds
* both plates at VSS through both phase edges.
Xmuxq  0 0 0 0 p2 dacqp dacqn vdd 0 platemux

XWdqp  dacqp  0      cparasitic c=20f  $ plate wiring, as in the modulator
XWdqn  dacqn  0      cparasitic c=20f
XWddp  dacp   0      cparasitic c=20f
XWddn  dacn   0      cparasitic c=20f

* ----------------------------------------------------------------------------
* integrators under test, each loaded by the comparator (about 20 fF)
* ----------------------------------------------------------------------------
Xq     x1p x1n x2qp x2qn dacqp dacqn vcm ibq p1 p1b p2 p2b p2e p2eb
+      rst rstb vdd 0 integ2
XClqp  x2qp   0      cap_cmim w=3.6u l=3.6u
XClqn  x2qn   0      cap_cmim w=3.6u l=3.6u

Xd     x1p x1n x2dp x2dn dacp dacn vcm ibd p1 p1b p2 p2b p2e p2eb
+      rst rstb vdd 0 integ2
XCldp  x2dp   0      cap_cmim w=3.6u l=3.6u
XCldn  x2dn   0      cap_cmim w=3.6u l=3.6u

* KLU: with the sparse solver the operating point of the clock generator,
* comparator and bit register together failed at typ once the power-down
* gates were in.
.option method=gear reltol=1e-4 rshunt=1e12 klu

.control
save v(x2qp) v(x2qn) v(x2dp) v(x2dn) v(x1p) v(x1n)
tran 0.1n 2.9u

let x2q = v(x2qp) - v(x2qn)
let x2d = v(x2dp) - v(x2dn)
let x1  = v(x1p) - v(x1n)

* x2 held late in p2, after integrations 0 to 6
let xq = vector(7)
let xd = vector(7)
let k = 0
while k < 7
  let tk = 440e-9 + 400e-9*k
  unlet sq sd
  meas tran sq find x2q at=$&tk
  meas tran sd find x2d at=$&tk
  let xq[k] = sq
  let xd[k] = sd
  let k = k + 1
end
meas tran x1v find x1 at=2840n

* per-cycle steps, DAC sign +1 in odd cycles
let sign = vector(6)
let s = 1
let k = 0
while k < 6
  let sign[k] = s
  let s = -s
  let k = k + 1
end
let stepq = xq[1,6] - xq[0,5]
let stepd = xd[1,6] - xd[0,5]

let a2_meas  = mean(stepq) / x1v
let dac_step = mean(sign * (stepd - stepq))
let b2_meas  = dac_step / a2_meas

* overshoot of the fifth integration, p1 from about 2057 to 2253 ns
meas tran qs find x2q at=2040n
meas tran qe find x2q at=2245n
meas tran qm max  x2q from=2050n to=2245n
meas tran ds find x2d at=2040n
meas tran de find x2d at=2245n
meas tran dm max  x2d from=2050n to=2245n
let over_q = 100 * (qm - qe) / (qe - qs)
let over_d = 100 * (dm - de) / (de - ds)
compose over_all values $&over_q $&over_d
let overshoot_pct = vecmax(over_all)

print dac_step over_q over_d
print a2_meas b2_meas overshoot_pct
.endc
.end
