Cestrel divide-by-8: division from power-up at 2.5 and 5.0 GHz, delay at 3.0 and 4.0 GHz

.param per=400p

* SUPPLIES
* Both rails ramp from zero and the run starts from that state (uic), so the
* divider has to find its own state without a reset.
vdd vdd 0 pwl(0 0 100p {vdd})
vdv vdddiv 0 pwl(0 0 100p {vdd})

* CK0 FANOUT
vck ck 0 pulse(0 {vdd} 150p 15p 15p {per/2-15p} {per})
rck ck in_src 50
xfan in_src in vdd 0 cestrel_fanout

* DIVIDER
xdiv in ckdiv vdddiv 0 cestrel_div8

* CKDIV LOADS
xpd 0 0 ckdiv late vdd 0 cestrel_pd
Ncodebufp codebuf ckdiv vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Ncodebufn codebuf ckdiv 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nclkdetp clkdet ckdiv vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nclkdetn clkdet ckdiv 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nlogicp logic ckdiv vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nlogicn logic ckdiv 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nportp port ckdiv vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nportn port ckdiv 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}

* WIRE LOADS
cwire_in_src in_src 0 {0.15f*wire_scale*cap_scale}
cwire_in in 0 {0.15f*wire_scale*cap_scale}
cwire_ckdiv ckdiv 0 {0.15f*wire_scale*cap_scale}
cwire_late late 0 {0.15f*wire_scale*cap_scale}

.control
set errors = 0

* DIVISION AT 2.5 AND 5.0 GHZ
* The first CKDIV rise after 150 ps is the first one after power-up. Its delay
* is still settling, so the first period is only counted in input periods and
* the second must be eight input periods within 1 ps.
foreach period 400p 200p
  alterparam per = $period
  reset
  let tstop = 0.4e-9 + 16.5*$period
  tran 1p $&tstop uic
  let hv = v(vdd)[length(v(vdd)) - 1]/2
  set hv = $&hv
  let pv = $period
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  meas tran rise1 when v(ckdiv)=$hv rise=1 td=150p
  meas tran rise2 when v(ckdiv)=$hv rise=2 td=150p
  meas tran rise3 when v(ckdiv)=$hv rise=3 td=150p
  if (rise1 < 0) | (rise2 < 0) | (rise3 < 0)
    echo ERROR CKDIV edges not found at period $period
    set errors = 1
  end
  if (abs(rise2 - rise1 - 8*pv) > 0.5*pv) | (abs(rise3 - rise2 - 8*pv) > 1e-12)
    echo ERROR CKDIV is not IN divided by 8 at period $period
    set errors = 1
  end
  let period_ns = 1e9*(rise3 - rise2)
  if pv > 300e-12
    set period_2g5 = $&period_ns
  else
    set period_5g0 = $&period_ns
  end
end

* DELAY AT 3.0 AND 4.0 GHZ
foreach period 333.333p 250p
  alterparam per = $period
  reset
  let tstop = 0.3e-9 + 8*$period
  tran 0.5p $&tstop uic
  let pv = $period
  let ckdiv_rise = -1
  let ckdiv_fall = -1
  let in_rise = -1
  let in_fall = -1
  meas tran ckdiv_rise when v(ckdiv)=$hv rise=2 td=150p
  meas tran ckdiv_fall when v(ckdiv)=$hv fall=1 td=150p
  let window = ckdiv_rise - pv
  meas tran in_rise when v(in)=$hv rise=1 td=$&window
  let window = ckdiv_fall - pv
  meas tran in_fall when v(in)=$hv rise=1 td=$&window
  if (ckdiv_rise < 0) | (ckdiv_fall < 0) | (in_rise < 0) | (in_fall < 0)
    echo ERROR divider delay not measured at period $period
    set errors = 1
  end
  let delay_rise = 1e12*(ckdiv_rise - in_rise)
  let delay_fall = 1e12*(ckdiv_fall - in_fall)
  if pv > 300e-12
    set delay_rise_3g0 = $&delay_rise
    set delay_fall_3g0 = $&delay_fall
  else
    set delay_rise_4g0 = $&delay_rise
    set delay_fall_4g0 = $&delay_fall
    let rise1 = -1
    let idiv = 1
    meas tran rise1 when v(ckdiv)=$hv rise=1 td=150p
    let tpower = rise1 + 8*pv
    meas tran idiv avg i(vdv) from=$&rise1 to=$&tpower
    if idiv > 0
      echo ERROR divider current not measured
      set errors = 1
    end
    let power = -1e6*idiv*2*$hv
    set power = $&power
  end
end

* FIGURES
if $errors = 0
  echo div8_period_2g5_ns = $period_2g5
  echo div8_period_5g0_ns = $period_5g0
  echo div8_delay_3g0_ps = $delay_rise_3g0
  echo div8_delay_4g0_ps = $delay_rise_4g0
  echo div8_delay_fall_3g0_ps = $delay_fall_3g0
  echo div8_delay_fall_4g0_ps = $delay_fall_4g0
  echo div8_power_uw = $power
end
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc

.end
