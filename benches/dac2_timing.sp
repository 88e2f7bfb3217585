DAC2 plate toggles in the non-overlap gaps
* ============================================================================
* dac2_timing.sp: DAC2 plate toggles and levels over a bit pattern
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* Bit k is decided when CLK falls at 250 ns + k x 400 ns. Its comparator
* input is set in the p1 before, 100 ns ahead of the decision. The pattern
* 0 1 1 0 0 1 0 1 1 1 0 0 holds both changes and repeats of each level.
vdd   vdd   0     {vdd}
vclk  clks  0     pulse(0 {vdd} 50n 1n 1n 199n 400n)
rclk  clks  clk   50
vrst  rstn  0     pwl(0 0 300n 0 301n {vdd})
vdif  vd    0     pwl(0 -10m
+                     550n -10m  551n  10m
+                     1350n 10m  1351n -10m
+                     2150n -10m 2151n  10m
+                     2550n 10m  2551n -10m
+                     2950n -10m 2951n  10m
+                     4150n 10m  4151n -10m)
bp    inps  0     v = v(vdd)/2 + v(vd)/2
bn    inns  0     v = v(vdd)/2 - v(vd)/2

* ----------------------------------------------------------------------------
* Clocks, comparator and bit register
* ----------------------------------------------------------------------------
xclk  clk rstn 0 p1 p1b p2 p2b p2e p2eb lat rst rstb pdb vdd 0  clockgen
cp1   p1    0     0.4p
cp1b  p1b   0     0.4p
cp2   p2    0     0.4p
cp2b  p2b   0     0.4p
cp2e  p2e   0     0.4p
cp2eb p2eb  0     0.4p
crst  rst   0     0.3p
crstb rstb  0     0.3p

rinp  inps  inp   10k
rinn  inns  inn   10k
cinp  inp   0     0.4p
cinn  inn   0     0.4p
xcmp  inp inn lat v vb vdd 0  comparator
xreg  v p1 rstn bs bsb vdd 0  bitreg

* ----------------------------------------------------------------------------
* DAC2 drive under test and the v XOR p2 drive it replaces
* ----------------------------------------------------------------------------
xdac  vb v bs bsb p2 dacp dacn vdd 0  platemux
xref  v p2 vdd refp refn vdd 0  drivers

* 10.4 fF DAC2 capacitor and 20 fF of wiring on every plate
xcdp  dacp  0     cap_cmim w=2.58u l=2.58u
xcdn  dacn  0     cap_cmim w=2.58u l=2.58u
xcrp  refp  0     cap_cmim w=2.58u l=2.58u
xcrn  refn  0     cap_cmim w=2.58u l=2.58u
cwdp  dacp  0     20f
cwdn  dacn  0     20f
cwrp  refp  0     20f
cwrn  refn  0     20f

* KLU: with the sparse solver the operating point of the clock generator,
* comparator and bit register together failed at typ once the power-down
* gates were in.
.option method=gear reltol=1e-4 rshunt=1e12 klu
.tran 0.1n 5050n 0 0.5n
.save v(vdd) v(p1) v(p2) v(v) v(vb) v(bs) v(dacp) v(dacn) v(refp) v(refn)

.control
run
let vmid = v(vdd)[0]*0.5
let vtol = v(vdd)[0]*0.1
compose bits values 0 1 1 0 0 1 0 1 1 1 0 0
let nbits = length(bits)

* ----------------------------------------------------------------------------
* Plate states and their changes
* ----------------------------------------------------------------------------
let npts = length(time)
let tt = time[1,npts-1]
let dp = v(dacp) gt vmid
let dn = v(dacn) gt vmid
let rp = v(refp) gt vmid
let rn = v(refn) gt vmid
let edp = abs(dp[1,npts-1] - dp[0,npts-2])
let edn = abs(dn[1,npts-1] - dn[0,npts-2])
let erp = abs(rp[1,npts-1] - rp[0,npts-2])
let ern = abs(rn[1,npts-1] - rn[0,npts-2])

* ----------------------------------------------------------------------------
* Toggles in every gap, levels at the end of p2 and of p1
* ----------------------------------------------------------------------------
* A window opens at a CLK edge, before the closing phase falls, and stays
* open 50 ns, past the next phase rise, the driver delay and the bit
* register update. Bit 0 is skipped because the register is cleared then.
* A failed measure keeps its old value, so every measured value is first
* preset to one that fails its check.
let toggles_max = 0
let ref_toggles_max = 0
let in_windows = 0
let level_errors = 0
let v_lead_ns = 1e3
let p2_lag_ns = 1e3
let k = 1
while k < nbits
  let tfall = 250n + k*400n
  let trise = tfall + 200n
  let bit = bits[k]
  let last = bits[k-1]

  * gap from p1 to p2, then gap from p2 to p1
  let win = (tt ge tfall) and (tt lt tfall + 50n)
  let cp = mean(edp*win)*length(win)
  let cn = mean(edn*win)*length(win)
  let toggles_max = max(toggles_max, max(cp, cn))
  let in_windows = in_windows + cp + cn
  let ref_toggles_max = max(ref_toggles_max, max(mean(erp*win)*length(win), mean(ern*win)*length(win)))
  let tp2 = 1
  meas tran tp2 when v(p2)=vmid rise=1 td=$&tfall
  let tfirst = vecmin(tt + (((edp + edn)*win) le 0))
  if tfirst lt 1
    let p2_lag_ns = min(p2_lag_ns, (tfirst - tp2)*1e9)
  end
  let win = (tt ge trise) and (tt lt trise + 50n)
  let cp = mean(edp*win)*length(win)
  let cn = mean(edn*win)*length(win)
  let toggles_max = max(toggles_max, max(cp, cn))
  let in_windows = in_windows + cp + cn
  let ref_toggles_max = max(ref_toggles_max, max(mean(erp*win)*length(win), mean(ern*win)*length(win)))

  * end of p2 holds the inverse of the new bit, p1 the bit itself
  let tend2 = trise - 5n
  let tend1 = tfall + 395n
  let vp2 = 99
  let vn2 = 99
  let vr2 = 99
  let vp1 = 99
  let vn1 = 99
  let vr1 = 99
  meas tran vp2 find v(dacp) at=$&tend2
  meas tran vn2 find v(dacn) at=$&tend2
  meas tran vr2 find v(refp) at=$&tend2
  meas tran vp1 find v(dacp) at=$&tend1
  meas tran vn1 find v(dacn) at=$&tend1
  meas tran vr1 find v(refp) at=$&tend1
  let level_errors = level_errors + (abs(vp2 - (1 - bit)*v(vdd)[0]) gt vtol)
  let level_errors = level_errors + (abs(vn2 - bit*v(vdd)[0]) gt vtol)
  let level_errors = level_errors + (abs(vp2 - vr2) gt vtol)
  let level_errors = level_errors + (abs(vp1 - bit*v(vdd)[0]) gt vtol)
  let level_errors = level_errors + (abs(vn1 - (1 - bit)*v(vdd)[0]) gt vtol)
  let level_errors = level_errors + (abs(vp1 - vr1) gt vtol)

  * time from a changing v to the p2 rise
  if bit ne last
    let tv = 1
    meas tran tv when v(v)=vmid cross=1 td=$&tfall
    let v_lead_ns = min(v_lead_ns, (tp2 - tv)*1e9)
  end
  let k = k + 1
end

* changes anywhere else after the first decision
let late = tt ge 650n
let stray_toggles = mean((edp + edn)*late)*length(late) - in_windows
let levels_ok = level_errors eq 0
print toggles_max ref_toggles_max stray_toggles
print level_errors levels_ok v_lead_ns p2_lag_ns
.endc
.end
