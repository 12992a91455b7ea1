DAC settling, kickback ripple and power
.options klu noinit

* SUPPLIES
vdd vdd 0 {vdd}
vdac vdac 0 {vdd}

* DAC AND ITS LOGIC INPUTS
xdac d0 d1 d2 d3 fvf fine vdac 0 cestrel_dac
vd0 d0s 0 pwl(0 0 100p 0 115p 0)
vd1 d1s 0 pwl(0 0 100p 0 115p 0)
vd2 d2s 0 pwl(0 0 100p 0 115p 0)
vd3 d3s 0 pwl(0 0 100p 0 115p 0)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
vfvf fvfs 0 {vdd}
rfvf fvfs fvf 1k

* FIVE SEGMENTS ON THE FINE LINE
* 4.0 GHz at the lock phases: master segments a quarter period apart, the slave with the first.
* Each segment is the drawn cell behind its own fanout buffer, at tap 0 with half the bank
* units on, and drives a segment input.
vph0 ph0s 0 pulse(0 0 20p 15p 15p 110p 250p)
vph1 ph1s 0 pulse(0 0 82.5p 15p 15p 110p 250p)
vph2 ph2s 0 pulse(0 0 145p 15p 15p 110p 250p)
vph3 ph3s 0 pulse(0 0 207.5p 15p 15p 110p 250p)
rph0 ph0s ph0 50
rph1 ph1s ph1 50
rph2 ph2s ph2 50
rph3 ph3s ph3 50
rphslave ph0s phslave 50
xfanseg1 ph0 inseg1 vdd 0 cestrel_fanout
xseg1 inseg1 outseg1 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd fine vdd 0 cestrel_segment
xfanseg2 ph1 inseg2 vdd 0 cestrel_fanout
xseg2 inseg2 outseg2 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd fine vdd 0 cestrel_segment
xfanseg3 ph2 inseg3 vdd 0 cestrel_fanout
xseg3 inseg3 outseg3 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd fine vdd 0 cestrel_segment
xfanseg4 ph3 inseg4 vdd 0 cestrel_fanout
xseg4 inseg4 outseg4 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd fine vdd 0 cestrel_segment
xfanslave phslave inslave vdd 0 cestrel_fanout
xslave inslave outslave vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd fine vdd 0 cestrel_segment

* NEXT SEGMENT INPUTS
Nnextseg1p nextseg1 outseg1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg1n nextseg1 outseg1 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg2p nextseg2 outseg2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg2n nextseg2 outseg2 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg3p nextseg3 outseg3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg3n nextseg3 outseg3 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg4p nextseg4 outseg4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextseg4n nextseg4 outseg4 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextslavep nextslave outslave vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextslaven nextslave outslave 0 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}

.control
let vhi = @vdd[dc]
compose g0 values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
compose g1 values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose g2 values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose g3 values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1

* Scalars are carried across analyses in variables, because destroy removes the vectors
* that let creates in an analysis plot.

* LEVELS AND POWER
op
let power = -1e6 * vhi * i(vdac)
let lowest = v(vdd) - v(xdac.v1)
let k = 1
while k < 15
  let next = k + 1
  let step = v(xdac.v$&k) - v(xdac.v$&next)
  if step < lowest
    let lowest = step
  end
  let k = k + 1
end
if v(xdac.v15) < lowest
  let lowest = v(xdac.v15)
end
let lowest = 1000 * lowest
set keep_power = "$&power"
set keep_step = "$&lowest"
destroy all

* ONE-CODE SETTLING
* Every code change up and down, with the segments idle. The error left 1 ns after the code
* edge is taken against the operating point of the new code, so switch leakage is not counted.
let settle = 0
let d = 0
while d < 30
  let from = floor(d / 2)
  let to = from + 1
  if d % 2 = 1
    let from = from + 1
    let to = to - 1
  end
  let a0 = g0[from] * vhi
  let a1 = g1[from] * vhi
  let a2 = g2[from] * vhi
  let a3 = g3[from] * vhi
  let z0 = g0[to] * vhi
  let z1 = g1[to] * vhi
  let z2 = g2[to] * vhi
  let z3 = g3[to] * vhi
  alter @vd0[pwl] = [ 0 $&z0 100e-12 $&z0 115e-12 $&z0 ]
  alter @vd1[pwl] = [ 0 $&z1 100e-12 $&z1 115e-12 $&z1 ]
  alter @vd2[pwl] = [ 0 $&z2 100e-12 $&z2 115e-12 $&z2 ]
  alter @vd3[pwl] = [ 0 $&z3 100e-12 $&z3 115e-12 $&z3 ]
  op
  set keep_final = "$&v(fine)"
  destroy all
  alter @vd0[pwl] = [ 0 $&a0 100e-12 $&a0 115e-12 $&z0 ]
  alter @vd1[pwl] = [ 0 $&a1 100e-12 $&a1 115e-12 $&z1 ]
  alter @vd2[pwl] = [ 0 $&a2 100e-12 $&a2 115e-12 $&z2 ]
  alter @vd3[pwl] = [ 0 $&a3 100e-12 $&a3 115e-12 $&z3 ]
  tran 2p 1.15n
  meas tran settle_from find v(fine) at=99p
  meas tran settle_at find v(fine) at=1.115n
  let error = abs(settle_at - ($keep_final)) / abs(($keep_final) - settle_from)
  set keep_error = "$&error"
  destroy all
  let error = $keep_error
  if error > settle
    let settle = error
  end
  let d = d + 1
end
set keep_settle = "$&settle"

* RIPPLE AT THE LOCK PHASES
alter @vph0[pulse] = [ 0 $&vhi 20e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph1[pulse] = [ 0 $&vhi 82.5e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph2[pulse] = [ 0 $&vhi 145e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph3[pulse] = [ 0 $&vhi 207.5e-12 15e-12 15e-12 110e-12 250e-12 ]
let ripple = 0
foreach code 8 15
  let z0 = g0[$code] * vhi
  let z1 = g1[$code] * vhi
  let z2 = g2[$code] * vhi
  let z3 = g3[$code] * vhi
  alter @vd0[pwl] = [ 0 $&z0 100e-12 $&z0 115e-12 $&z0 ]
  alter @vd1[pwl] = [ 0 $&z1 100e-12 $&z1 115e-12 $&z1 ]
  alter @vd2[pwl] = [ 0 $&z2 100e-12 $&z2 115e-12 $&z2 ]
  alter @vd3[pwl] = [ 0 $&z3 100e-12 $&z3 115e-12 $&z3 ]
  tran 1p 3.5n
  meas tran vfine_high max v(xdac.vfine) from=2.5n to=3.5n
  meas tran vfine_low min v(xdac.vfine) from=2.5n to=3.5n
  let swing = 1000 * (vfine_high - vfine_low)
  set keep_swing = "$&swing"
  destroy all
  let swing = $keep_swing
  if swing > ripple
    let ripple = swing
  end
end
set keep_lock = "$&ripple"

* RIPPLE WITH ALL FIVE IN PHASE, LAST CODE
alter @vph1[pulse] = [ 0 $&vhi 20e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph2[pulse] = [ 0 $&vhi 20e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph3[pulse] = [ 0 $&vhi 20e-12 15e-12 15e-12 110e-12 250e-12 ]
tran 1p 3.5n
meas tran vfine_high max v(xdac.vfine) from=2.5n to=3.5n
meas tran vfine_low min v(xdac.vfine) from=2.5n to=3.5n
let swing = 1000 * (vfine_high - vfine_low)
set keep_phase = "$&swing"
destroy all

let ripple_ratio = $keep_lock / $keep_step
set keep_ratio = "$&ripple_ratio"

echo "dac_power_uw = $keep_power"
echo "dac_step_min_mv = $keep_step"
echo "dac_settle_worst = $keep_settle"
echo "dac_ripple_lock_mv = $keep_lock"
echo "dac_ripple_inphase_mv = $keep_phase"
echo "dac_ripple_over_step = $keep_ratio"
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc
.end
