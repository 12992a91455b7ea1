Cestrel clock stop: CKDIV and CLKOK after ck0 stops high and after it stops low at 4.0 GHz

* The count at the stop sets which stage nodes of the divider are left holding a level. After
* 25 input cycles from power-up, Q2 of stage 2 floats at ss_hot when ck0 stops high and Q1 of
* stage 1 when it stops low. Each leaks toward mid-rail and CKDIV runs again (make clockstop-phases
* moves the stop over eight cycles).
.param per=250p stop_cycles=25 stop_high=1

* The default chgtol of 1e-14 C is above every node charge here, so the step would sit at its limit
* throughout. At 1e-16 C the step follows the edges and grows while the circuit is quiet. Gear keeps
* the ramp and the first edges converging, and the 10 ps limit lets a self-oscillation start after
* the stop, which a 20 ps limit partly damps and 100 ps removes.
.options klu method=gear chgtol=1e-16 trtol=1

* SUPPLY
* The rail ramps from zero and the run starts from that state (uic), because the
* divider has no operating point.
vdd vdd 0 pwl(0 0 100p {vdd})

* CK0 FANOUT
* The pulse count ends the clock on the source's rest level: vdd for the stop high, 0 for the stop low.
vck ck 0 pulse({stop_high*vdd} {(1 - stop_high)*vdd} {150p + stop_high*per/2} 15p 15p {per/2 - 15p} {per} {stop_cycles + 1})
rck ck in_src 50
xfan in_src in vdd 0 cestrel_fanout

* DIVIDER AND CLOCK DETECTOR
xdiv in ckdiv vdd 0 cestrel_div8
xdet ckdiv clkok vdd 0 cestrel_clkdet

* CKDIV LOADS
xpd 0 0 ckdiv late vdd 0 cestrel_pd
Ncodebufp codebuf ckdiv vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Ncodebufn codebuf ckdiv 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nlogicp logic ckdiv vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nlogicn logic ckdiv 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nportp port ckdiv vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nportn port ckdiv 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}

* LOGIC INPUT ON CLKOK
Nclkokp clkok_load clkok vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
Nclkokn clkok_load clkok 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}

* WIRE LOADS
cwire_in_src in_src 0 {0.15f*wire_scale*cap_scale}
cwire_in in 0 {0.15f*wire_scale*cap_scale}
cwire_ckdiv ckdiv 0 {0.15f*wire_scale*cap_scale}
cwire_late late 0 {0.15f*wire_scale*cap_scale}
cwire_clkok clkok 0 {0.15f*wire_scale*cap_scale}

.csparam vdd_bench={vdd}
.csparam period_bench={per}
.csparam cycles_bench={stop_cycles}

.control
set num_threads=1
set errors = 0
let half = vdd_bench/2
let high_level = 0.9*vdd_bench

foreach level 1 0
  if $level = 1
    set case = high
  else
    set case = low
  end
  alterparam stop_high = $level
  reset

  * Every result starts at -1, because a failed meas keeps its old value. Old plots are
  * dropped so that a run that makes no plot leaves no time vector behind.
  let stop = 150e-12 + cycles_bench*period_bench + (1 + $level)*period_bench/2 + 15e-12
  let tend = stop + 220e-9
  set stop = $&stop
  set tend = $&tend
  destroy all
  let last_time = -1
  let clkok_before = -1
  let clkok_after = -1
  let edges = -1
  tran 1p $tend 0 10p uic

  * RUN LENGTH
  * An aborted run can leave ngspice with exit code 0, so the last point is checked.
  let last_time = time[length(time) - 1]
  if last_time < $tend - 1e-12
    echo ERROR run with ck0 stopped $case ended at $&last_time s before $tend s
    set errors = 1
  end

  * CLKOK AROUND THE STOP
  let before = $stop - 1e-9
  let after = $stop + 40e-9
  meas tran clkok_before min v(clkok) from=$&before to=$stop
  meas tran clkok_after max v(clkok) from=$&after to=$tend
  if (clkok_before eq -1) | (clkok_after eq -1)
    echo ERROR CLKOK not measured with ck0 stopped $case
    set errors = 1
  end
  if clkok_before < high_level
    echo ERROR CLKOK was not high before ck0 stopped $case
    set errors = 1
  end

  * CKDIV EDGES AFTER THE STOP
  * The divider's own delay is under 0.2 ns, so any crossing from 1 ns on is a stray edge.
  let above = v(ckdiv) gt half
  let points = length(above)
  let last = points - 1
  let first = points - 2
  let step = above[1,$&last] - above[0,$&first]
  let window = time[1,$&last] gt $stop + 1e-9
  let edges = floor(mean(abs(step)*window)*(points - 1) + 0.5)
  if edges < 0
    echo ERROR CKDIV edges not counted with ck0 stopped $case
    set errors = 1
  end

  if $level = 1
    set edges_high = $&edges
    set clkok_high = $&clkok_after
  else
    set edges_low = $&edges
    set clkok_low = $&clkok_after
  end
end

* FIGURES
if $errors = 0
  echo ckdiv_edges_stop_high = $edges_high
  echo ckdiv_edges_stop_low = $edges_low
  echo clkok_max_stop_high_v = $clkok_high
  echo clkok_max_stop_low_v = $clkok_low
end
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc

.end
