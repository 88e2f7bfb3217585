ota1_ac
* ============================================================================
* ota1_ac.sp: ota_rfc loop margins in the first integrator
* ============================================================================
.param vdd=3.3
.param ffpath=1
* Some cmfb_sc nodes float in the gap and stop the operating point, so every
* node also gets a 1 Tohm shunt.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   vcm  0    {vdd/2}
Iib   ib   0    20u
Rib   ib   0    10Meg

* set to p2 here, changed in the control block
Vp1   p1   0    0
Vp1b  p1b  0    {vdd}
Vp2   p2   0    {vdd}
Vp2b  p2b  0    0
Vp2e  p2e  0    {vdd}
Vp2eb p2eb 0    0

* ----------------------------------------------------------------------------
* OTA, CMFB and loop breaks
* ----------------------------------------------------------------------------
* The sink gates and the CMFB capacitors load cmc alike, so the CM loop is
* measured twice, with a voltage and then a current injection (Middlebrook).
* The differential loop rides on the first run, the circuit being symmetric.
Xota  spg  sng  fgp  fgn  outpo outno cmcg vbcm ib vdd 0 ota_rfc
Xcm   outp outn cmc  vcm  vbcm p1 p1b p2 p2b 0 vdd vdd 0 cmfb_sc
Vdp   spg  sp   dc 0 ac 0.5
Vdn   sng  sn   dc 0 ac 0.5 180
Vcy   cmc  cmci 0
Vcv   cmci cmcg dc 0 ac 1
Ici   0    cmci dc 0 ac 0
Vop   outpo outp 0
Von   outno outn 0

* feed-forward gates
* With ffpath = 1 the path's gates sit on the OTA inputs, as in integ1. With
* ffpath = 0 they follow the input common mode through a 1 Gohm and 1 F
* low-pass, so the path keeps its bias and carries no signal. A fixed level
* there would move the p1 operating point.
Bfc   fcm  0    v=(v(spg)+v(sng))/2
Rfc   fcm  fgc  1G
Cfc   fgc  0    1
Rfdp  fgp  spg  {ffpath > 0.5 ? 1m : 1e15}
Rfdn  fgn  sng  {ffpath > 0.5 ? 1m : 1e15}
Rfhp  fgp  fgc  {ffpath > 0.5 ? 1e15 : 1m}
Rfhn  fgn  fgc  {ffpath > 0.5 ? 1e15 : 1m}

* ----------------------------------------------------------------------------
* integ1 network
* ----------------------------------------------------------------------------
* The sensor's rest capacitances and its 1 pF parasitic sit on the sense
* nodes beside the network, whose Cref1, offset DAC units, Cint1 and
* switches are the first integrator's own. Every plate that a driver holds
* is an AC ground, and the 0 V sources in x1 give the auto-zero current.
Csp   sp   0    1.34p
Cxp   sp   0    1p
Csn   sn   0    1.34p
Cxn   sn   0    1p
Vazp  outp lxp  0
Vazn  outn lxn  0
Xsc   sp sn lxp lxn 0 0 vcm p1 p1b p2 p2b p2e p2eb 0 vdd
+     0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 integ1_sc

* second integrator sampling, wiring and the 2 pF output loads
XSp   outp s2p  p2 p2b vdd 0 tgate wn=2u wp=4u
XCsp  s2p  vcm  cap_cmim w=11.5u l=11.5u
XSn   outn s2n  p2 p2b vdd 0 tgate wn=2u wp=4u
XCsn  s2n  vcm  cap_cmim w=11.5u l=11.5u
Cwp   outp 0    50f
Cwn   outn 0    50f
XClp  outp 0    cap_cmim w=36.5u l=36.5u
XCln  outn 0    cap_cmim w=36.5u l=36.5u

* floating nodes
* The sense nodes return to vcm through 1 Gohm, less a differential servo on
* the outputs. In p2 and in the gap nothing else sets the differential
* output at DC, and without it the operating point could land with one
* output near a rail. The 1 Gohm and 1 F low-pass keeps the servo out of
* every AC run (a pole at 0.16 nHz); at the operating point it holds the
* outputs within a few mV of each other.
Bsvp  svp  0    v=v(vcm)-0.01*(v(outp)-v(outn))
Bsvn  svn  0    v=v(vcm)+0.01*(v(outp)-v(outn))
Rsvp  svp  svpf 1G
Rsvn  svn  svnf 1G
Csvp  svpf 0    1
Csvn  svnf 0    1
R1    sp   svpf 1G
R2    sn   svnf 1G
R7    s2p  vcm  1G
R8    s2n  vcm  1G
* cmc has no DC path in any phase. Its level comes through 1 Gohm from a
* copy of the CM loop that holds the output common mode at v(cmt), out of the
* loop above a few kHz. cmt is vdd/2 unless the caller gives the settled
* levels of the real CMFB in each phase.
Vcmt  cmt  0    {vdd/2}
Bcm   cmdc 0    v=v(vbcm)+20*(v(outp)+v(outn)-2*v(cmt))
R9    cmc  cmdc 1G

* With the drawn network the p2 operating point can find a second solution,
* both outputs near 0.3 V and cmc below ground, so the outputs and sense
* nodes start from vdd/2 and the cmc gate from its settled 0.85 to 0.9 V.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sp)={vdd/2} v(sn)={vdd/2}
.nodeset v(cmc)=0.9 v(cmcg)=0.9 v(cmci)=0.9

* ----------------------------------------------------------------------------
* Loop gains and margins
* ----------------------------------------------------------------------------
* T = -v(y)/v(x) at each break. Loop margins are read at the last falling
* 0 dB crossing and the open-loop one at the first, with the phase wrapped
* into (-360, 0]. In the gap only off-switch leakage closes the differential
* loop, so it may have no crossover there, and its peak loop gain is
* printed. An output common mode more than 0.1 V off vcm voids every margin.
*
* The p1 network pole is the auto-zero switch resistance against the series
* of the output load and the sense node, each read differentially at 1 MHz.
.control
op
let supply = v(vdd)
set high = $&supply
let idd = -1e6*i(vdd)
set idd = $&idd
set found = 1
set found_cm = 1
set pm = 180
set cm_pm = 180
set gap_peak = 0

* loop gain probes, set by the caller to read the loop gain at the crossovers
* of another run
set probe_p2 = 0
set probe_p1 = 0

* output common-mode targets, set by the caller to the settled levels of the
* real CMFB
set cm_target_p2 = 0
set cm_target_p1 = 0

* phase 2 is p2, 1 is p1 (auto-zero) and 0 the gap
foreach phase 2 1 0
  if $phase eq 1
    alter vp1 dc = $high
    alter vp1b dc = 0
  else
    alter vp1 dc = 0
    alter vp1b dc = $high
  end
  if $phase eq 2
    alter vp2 dc = $high
    alter vp2b dc = 0
    alter vp2e dc = $high
    alter vp2eb dc = 0
  else
    alter vp2 dc = 0
    alter vp2b dc = $high
    alter vp2e dc = 0
    alter vp2eb dc = $high
  end

  if ($phase eq 2) and ($cm_target_p2 gt 0)
    alter vcmt dc = $cm_target_p2
  end
  if ($phase eq 1) and ($cm_target_p1 gt 0)
    alter vcmt dc = $cm_target_p1
  end

  op
  if abs(v(outp)+v(outn)-2*v(vcm)) gt 0.2
    set found = 0
    set found_cm = 0
  end
  if $phase eq 1
    let vaz = 1e6*(v(sp)-v(sn))
    set vaz = $&vaz
  end
  let cm_out = (v(outp)+v(outn))/2
  let cm_gate = v(cmc)
  if $phase eq 2
    set cm_out_p2 = $&cm_out
    set cmc_p2 = $&cm_gate
  end
  if $phase eq 1
    set cm_out_p1 = $&cm_out
    set cmc_p1 = $&cm_gate
  end

  * voltage injection
  alter vdp acmag = 0.5
  alter vdn acmag = 0.5
  alter vcv acmag = 1
  alter ici acmag = 0
  ac dec 20 1 10g
  let t = -(v(sp)-v(sn))/(v(spg)-v(sng))
  let t_db = db(t)
  let t_ph = 180*cph(t)/pi
  let tv = -v(cmci)/v(cmcg)
  let pm = $pm
  if vecmax(t_db) gt 0
    let f_d = -1
    meas ac f_d when t_db=0 fall=last
    meas ac ph_d find t_ph at=f_d
    if f_d lt 0
      set found = 0
    end
    let pm_loop = 180 + ph_d - 360*ceil(ph_d/360)
    let pm = pm_loop lt pm ? pm_loop : pm
    let fc = f_d/1e6
    if $phase eq 2
      set fc_p2 = $&fc
      set pm_p2 = $&pm_loop
    end
    if $phase eq 1
      set fc_p1 = $&fc
      set pm_p1 = $&pm_loop
    end
  else
    if $phase ne 0
      set found = 0
    end
  end

  if $phase eq 0
    let peak = vecmax(t_db)
    set gap_peak = $&peak
  end
  if ($phase eq 2) and ($probe_p2 gt 0)
    meas ac t_probe_p2 find t_db at=$probe_p2
    let tp = t_probe_p2
    set t_probe_p2 = $&tp
  end
  if ($phase eq 1) and ($probe_p1 gt 0)
    meas ac t_probe_p1 find t_db at=$probe_p1
    let tp = t_probe_p1
    set t_probe_p1 = $&tp
  end

  * p1 network pole
  if $phase eq 1
    let vd_out = v(outp)-v(outn)
    let vd_sns = v(sn)-v(sp)
    let id_az = i(vazp)-i(vazn)
    let w_ac = 2*pi*real(frequency)
    let r_az_v = real((vd_out-vd_sns)/id_az)
    let c_x_v = imag(id_az/vd_sns)/w_ac
    let c_l_v = imag((i(vop)-i(von)-id_az)/vd_out)/w_ac
    let r_az = -1
    let c_x = -1
    let c_l = -1
    meas ac r_az find r_az_v at=1e6
    meas ac c_x find c_x_v at=1e6
    meas ac c_l find c_l_v at=1e6
    if (r_az le 0) or (c_x le 0) or (c_l le 0)
      set found = 0
    else
      let fnet = (c_l+c_x)/(2*pi*r_az*c_l*c_x)/1e6
      set f_net = $&fnet
      let raz = r_az
      set r_az = $&raz
    end
  end

  * open loop with the p2 load
  if $phase eq 2
    let a = (v(outp)-v(outn))/(v(spg)-v(sng))
    let a_db = db(a)
    let a_ph = 180*cph(a)/pi
    let a_dc = -1e3
    let f_ol = -1
    meas ac a_dc find a_db at=10
    meas ac f_ol when a_db=0 fall=1
    meas ac ph_ol find a_ph at=f_ol
    if (a_dc lt -999) or (f_ol lt 0)
      set found = 0
    end
    let ugf = f_ol/1e6
    set gain = $&a_dc
    set ugf = $&ugf
    let pm_loop = 180 + ph_ol - 360*ceil(ph_ol/360)
    set pm_ol = $&pm_loop
    let pm = pm_loop lt pm ? pm_loop : pm
  end
  set pm = $&pm
  set vplot = $curplot

  * current injection
  alter vdp acmag = 0
  alter vdn acmag = 0
  alter vcv acmag = 0
  alter ici acmag = 1
  ac dec 20 1 10g
  let ti = -i(vcy)/i(vcv)
  let tc = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tc_db = db(tc)
  let tc_ph = 180*cph(tc)/pi
  let f_c = -1
  meas ac f_c when tc_db=0 fall=last
  meas ac ph_c find tc_ph at=f_c
  if f_c lt 0
    set found_cm = 0
  end
  let cm_pm = $cm_pm
  let pm_loop = 180 + ph_c - 360*ceil(ph_c/360)
  let cm_pm = pm_loop lt cm_pm ? pm_loop : cm_pm
  set cm_pm = $&cm_pm
end

* figures
if $found
  echo gain_db = $gain
  echo ugf_mhz = $ugf
  echo pm_deg = $pm
  echo pm_ol_deg = $pm_ol
  echo pm_p2_deg = $pm_p2
  echo pm_p1_deg = $pm_p1
  echo gap_peak_db = $gap_peak
  echo fc_p2_mhz = $fc_p2
  echo fc_p1_mhz = $fc_p1
  echo f_net_mhz = $f_net
  echo r_az_ohm = $r_az
  echo vaz_p1_uv = $vaz
  echo idd_ua = $idd
  echo cm_out_p1_v = $cm_out_p1
  echo cmc_p1_v = $cmc_p1
  echo cm_out_p2_v = $cm_out_p2
  echo cmc_p2_v = $cmc_p2
end
if $found_cm
  echo cm_pm_deg = $cm_pm
end
if $probe_p2 gt 0
  echo t_probe_p2_db = $t_probe_p2
end
if $probe_p1 gt 0
  echo t_probe_p1_db = $t_probe_p1
end
.endc
.end
