comparator decision time at 1 mV
* ============================================================================
* comparator.sp: decision time and sign at +-1 mV
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* The first decision at -10 mV clears q, so that the +1 mV decision must
* move it.
vdd   vdd   0     {vdd}
vlat  lats  0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rlat  lats  lat   50
vdif  vd    0     pwl(0 -10m 300n -10m 301n 1m 700n 1m 701n -1m)
bp    inps  0     v = v(vdd)/2 + v(vd)/2
bn    inns  0     v = v(vdd)/2 - v(vd)/2

* ----------------------------------------------------------------------------
* Integrator output impedance, device under test and loads
* ----------------------------------------------------------------------------
rinp  inps  inp   10k
rinn  inns  inn   10k
cinp  inp   0     0.4p
cinn  inn   0     0.4p
xdut  inp inn lat q qb vdd 0  comparator
cq    q     0     30f
cqb   qb    0     30f

.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.05n 1150n
.save v(vdd) v(lat) v(inp) v(inn) v(q) v(qb)

.control
run
let vmid = v(vdd)[0]*0.5

* decision time, worst of the two signs
meas tran tlat1 when v(lat)=vmid rise=1 td=400n
meas tran tq1   when v(q)=vmid   rise=1 td=400n
meas tran tlat2 when v(lat)=vmid rise=1 td=800n
meas tran tqb2  when v(qb)=vmid  rise=1 td=800n
let tdec_pos_ns = (tq1 - tlat1)*1e9
let tdec_neg_ns = (tqb2 - tlat2)*1e9
let tdec_ns = max(tdec_pos_ns, tdec_neg_ns)
print tdec_pos_ns tdec_neg_ns tdec_ns

* decisions held until the next latch edge
meas tran qpos find v(q) at=880n
meas tran qneg find v(q) at=1140n
let ok = (qpos gt vmid) and (qneg lt vmid)
print ok

* kickback peaks and the time for the differential error to fall below 50 uV
let vdiff = v(inp) - v(inn)
let vcmin = (v(inp) + v(inn))/2 - vmid
meas tran vkmin min vcmin from=900n to=940n
meas tran vkmax max vcmin from=900n to=940n
let kick_cm_mv = max(abs(vkmin), abs(vkmax))*1e3
let vderr = abs(vdiff + 1m)
meas tran vdpeak max vderr from=900n to=940n
meas tran tkick when vderr=50u fall=last from=900n to=1100n
let kick_dm_mv = vdpeak*1e3
let kick_settle_ns = (tkick - tlat2)*1e9
print kick_cm_mv kick_dm_mv kick_settle_ns
.endc
.end
