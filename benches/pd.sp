Cestrel phase detector: aperture offset after the replica, resolve time, retiming margin

.param per=250p skew=0 pre=-25p trial=1

* SUPPLIES
vdd vdd 0 {vdd}
vpd vddpd 0 {vdd}

* CK0 FANOUT
vck ck 0 pulse(0 {vdd} 30p 15p 15p {per/2-15p} {per})
rref ck ckr_in 50
xfref ckr_in ckr vdd 0 cestrel_fanout

* CKD FANOUT
* In a trial the first CKD edge, pre after CKR, leaves the latch in a known
* state and the second, skew after CKR, is judged. Otherwise CKD runs at half
* rate so that the decision toggles every period.
vtrial ckd_src ckd_mid pwl(0 0 {30p+pre} 0 {45p+pre} {vdd*trial} {30p+per/2} {vdd*trial} {45p+per/2} 0
+ {30p+per+skew} 0 {45p+per+skew} {vdd*trial})
vrun ckd_mid 0 pulse(0 {vdd*(1-trial)} {30p+0.75*per} 15p 15p {per-15p} {2*per})
rdat ckd_src ckd_in 50
xfdat ckd_in ckd vdd 0 cestrel_fanout

* DETECTOR
xpd ckr ckd ckdiv late vddpd 0 cestrel_pd
Nlatep late_b late vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nlaten late_b late 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}

* WIRE LOADS
cwire_ckr_in ckr_in 0 {0.15f*wire_scale*cap_scale}
cwire_ckr ckr 0 {0.15f*wire_scale*cap_scale}
cwire_ckd_in ckd_in 0 {0.15f*wire_scale*cap_scale}
cwire_ckd ckd 0 {0.15f*wire_scale*cap_scale}
cwire_ckdiv ckdiv 0 {0.15f*wire_scale*cap_scale}
cwire_late late 0 {0.15f*wire_scale*cap_scale}

* Trials leave out the replica and the divider, which do not touch the decision.
.if (trial == 0)

* MASTER FANOUT, REPLICA AND SEGMENT 1
rmas ck ckm_in 50
xfmas ckm_in ckm vdd 0 cestrel_fanout
xrep ckm cks1 vdd 0 cestrel_pdreplica
Nseg1p seg1 cks1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nseg1n seg1 cks1 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nseg2p seg2 seg1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nseg2n seg2 seg1 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
cwire_ckm_in ckm_in 0 {0.15f*wire_scale*cap_scale}
cwire_ckm ckm 0 {0.15f*wire_scale*cap_scale}
cwire_cks1 cks1 0 {0.15f*wire_scale*cap_scale}

* DIVIDER FANOUT, DIVIDER AND ITS LOADS
rdiv ck ckv_in 50
xfdiv ckv_in ckv vdd 0 cestrel_fanout
xdiv ckv ckdiv vdd 0 cestrel_div8
cwire_ckv_in ckv_in 0 {0.15f*wire_scale*cap_scale}
cwire_ckv ckv 0 {0.15f*wire_scale*cap_scale}
Ncodebufp codebuf ckdiv vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Ncodebufn codebuf ckdiv 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nclkdetp clkdet ckdiv vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nclkdetn clkdet ckdiv 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nlogicp logic ckdiv vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nlogicn logic ckdiv 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nportp port ckdiv vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nportn port ckdiv 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}

* The dynamic divider nodes have no DC state of their own, so one is given.
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0

.else
vckdiv ckdiv 0 0
.endif

* START STATE
.ic v(xpd.q)=0 v(xpd.m)=0 v(xpd.sl)=0

.control
set errors = 0
set hv = 0

* APERTURE BY BISECTION, AFTER EACH DECISION
foreach previous -25p 25p
  set lo = 0
  set hi = 16e-12
  set step = 0
  while $step < 8
    let mid = ($lo + $hi)/2
    set mid = $&mid
    alterparam skew = $mid
    alterparam pre = $previous
    reset
    tran 0.5p 370p
    let hv = v(vdd)[0]/2
    set hv = $&hv
    let q = v(xpd.q)[length(v(xpd.q)) - 1]
    if q > $hv
      set lo = $mid
    else
      set hi = $mid
    end
    let step = $step + 1
    set step = $&step
  end
  if ($lo < 0.1e-12) | ($hi > 15.9e-12)
    echo ERROR decision flip outside the search window
    set errors = 1
  end
  let flip = ($lo + $hi)/2
  if $previous < 0
    set flip_after_late = $&flip
  else
    set flip_after_early = $&flip
  end
end

* RESOLVE TIME AT 1 PS
let skew = $flip_after_late + 1e-12
alterparam skew = $&skew
alterparam pre = -25p
reset
tran 0.5p 370p
let resolve_fall = -1
meas tran resolve_fall trig v(ckr) val=$hv rise=2 targ v(xpd.q) val=$hv fall=1 td=250p
set resolve_fall = $&resolve_fall
let skew = $flip_after_early - 1e-12
alterparam skew = $&skew
alterparam pre = 25p
reset
tran 0.5p 370p
let resolve_rise = -1
meas tran resolve_rise trig v(ckr) val=$hv rise=2 targ v(xpd.q) val=$hv rise=1 td=250p
set resolve_rise = $&resolve_rise
if ($resolve_rise < 0) | ($resolve_fall < 0)
  echo ERROR latch did not resolve
  set errors = 1
end

* RUNNING AT 4.0 AND 3.0 GHZ
* From the start state the first falling CKDIV edge after 0.9 ns follows the
* fifth ck0 edge, and the run ends a little over a period later.
alterparam trial = 0
foreach period 250p 333.333p
  alterparam per = $period
  reset
  let tstop = 0.2e-9 + 5.3*$period
  tran 0.5p $&tstop
  let pv = $period

  let tfall = -1
  let tbefore = -1
  let tafter = -1
  meas tran tfall when v(ckdiv)=$hv fall=1 td=0.9n
  let tprev = tfall - pv
  meas tran tbefore when v(xpd.dec)=$hv cross=1 td=$&tprev
  meas tran tafter when v(xpd.dec)=$hv cross=1 td=$&tfall
  if (tfall < 0) | (tbefore < 0) | (tafter < 0) | (tbefore > tfall)
    echo ERROR retiming edge or DEC transition not found at period $period
    set errors = 1
  end
  let tlate = tfall + 100p
  let dec_at = -1
  let late_at = -1
  meas tran dec_at find v(xpd.dec) at=$&tfall
  meas tran late_at find v(late) at=$&tlate
  if (dec_at < 0) | (late_at < 0) | ((dec_at > $hv) ne (late_at > $hv))
    echo ERROR LATE does not follow DEC at period $period
    set errors = 1
  end
  let margin = 1e12*(tfall - tbefore)
  if tafter - tfall < tfall - tbefore
    let margin = 1e12*(tafter - tfall)
  end

  if pv < 300e-12
    set margin4 = $&margin
    let replica = -1
    meas tran replica trig v(ckm) val=$hv rise=3 targ v(cks1) val=$hv rise=3
    if replica < 0
      echo ERROR replica delay not measured
      set errors = 1
    end
    set replica = $&replica
    let ipd = 1
    meas tran ipd avg i(vpd) from=0.5n to=1.5n
    if ipd > 0
      echo ERROR detector current not measured
      set errors = 1
    end
    let power = -1e6*ipd*v(vdd)[0]
    set power = $&power
  else
    set margin3 = $&margin
  end
end

* FIGURES
if $errors = 0
  let replica = 1e12*$replica
  let aperture = 1e12*($flip_after_late + $flip_after_early)/2
  let hysteresis = 1e12*($flip_after_late - $flip_after_early)
  let offset = aperture - replica
  let resolve = 1e12*$resolve_fall
  if $resolve_rise > $resolve_fall
    let resolve = 1e12*$resolve_rise
  end
  let margin = $margin3
  if $margin4 < $margin3
    let margin = $margin4
  end
  echo pd_replica_ps = $&replica
  echo pd_aperture_ps = $&aperture
  echo pd_hysteresis_ps = $&hysteresis
  echo pd_offset_ps = $&offset
  echo pd_resolve_ps = $&resolve
  echo pd_retime_margin_4g0_ps = $margin4
  echo pd_retime_margin_3g0_ps = $margin3
  echo pd_retime_margin_ps = $&margin
  echo pd_power_uw = $power
end
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc

.end
