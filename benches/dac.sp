DAC settling, ripple on the fine line and power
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

* REST OF THE FINE LINE
* The code buffer's line drivers are held off, as while the line sits on vfine.
Nfinedrvn fine 0 0 0 nmos_lvt l=20n nfin=26 asej={26*7.29e-16} adej={26*7.29e-16} psej={26*2.7e-08+5.4e-08} pdej={26*2.7e-08+5.4e-08}
Nfinedrvp fine vdd vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*2.7e-08+5.4e-08} pdej={16*2.7e-08+5.4e-08}
cwirefine fine 0 {0.3f*wire_scale*cap_scale}

* SEGMENTS AT THE LOCK PHASES
* 4.0 GHz, the densest spacing of the kicks. Each master segment sits behind its own fanout buffer
* and detector replica at its ideal phase, a quarter period from the next, and the slave and the
* kick canceller sit behind their own fanout buffers at the phase of segment 1, so the slave leads
* segment 1 by the replica delay as in the locked top. A chain of segments holds these phases only
* at the code that locks it at each corner, while ideal phases hold them at every DAC code, and the
* detector offset (within 2 ps) is all they leave out. Every segment is at tap 0 with half the bank
* units on.
vph0 ph0s 0 pulse(0 0 20p 15p 15p 110p 250p)
vph1 ph1s 0 pulse(0 0 82.5p 15p 15p 110p 250p)
vph2 ph2s 0 pulse(0 0 145p 15p 15p 110p 250p)
vph3 ph3s 0 pulse(0 0 207.5p 15p 15p 110p 250p)
rph0 ph0s ph0 50
rph1 ph1s ph1 50
rph2 ph2s ph2 50
rph3 ph3s ph3 50
xseg1 ph0 fine vdd 0 master_segment
xseg2 ph1 fine vdd 0 master_segment
xseg3 ph2 fine vdd 0 master_segment
xseg4 ph3 fine vdd 0 master_segment
xslave ph0 fine vdd 0 slave_segment
xcancel ph0 fine vdd 0 canceller

.subckt master_segment PHASE FINE VDD VSS
xfan PHASE ck VDD VSS cestrel_fanout
xreplica ck in VDD VSS cestrel_pdreplica
xseg in out VDD VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD
+ VSS VSS VSS VSS VDD VDD VDD VDD FINE VDD VSS cestrel_segment
Nnextp next out VDD VDD pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextn next out VSS VSS nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
cck ck VSS {0.15f*wire_scale*cap_scale}
cin in VSS {0.15f*wire_scale*cap_scale}
.ends

.subckt slave_segment PHASE FINE VDD VSS
xfan PHASE in VDD VSS cestrel_fanout
xseg in out VDD VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD
+ VSS VSS VSS VSS VDD VDD VDD VDD FINE VDD VSS cestrel_segment
Nnextp next out VDD VDD pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
Nnextn next out VSS VSS nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
cin in VSS {0.15f*wire_scale*cap_scale}
.ends

.subckt canceller PHASE FINE VDD VSS
xfan PHASE in VDD VSS cestrel_fanout
xcancel in VSS VSS VSS VSS VDD VDD VDD VDD FINE VDD VSS cestrel_kickcancel
cin in VSS {0.15f*wire_scale*cap_scale}
.ends

.control
let vhi = @vdd[dc]
compose g0 values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
compose g1 values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose g2 values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose g3 values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1

* Scalars are carried across analyses in variables, because destroy removes the vectors
* that let creates in an analysis plot.

* LEVELS AND POWER
* The string taps go to benches/dacripple.py, which takes the smallest step from them.
op
let power = -1e6 * vhi * i(vdac)
set wr_singlescale
set wr_vecnames
wrdata dac_levels.txt v(vdd) v(xdac.v1) v(xdac.v2) v(xdac.v3) v(xdac.v4) v(xdac.v5) v(xdac.v6) v(xdac.v7)
+ v(xdac.v8) v(xdac.v9) v(xdac.v10) v(xdac.v11) v(xdac.v12) v(xdac.v13) v(xdac.v14) v(xdac.v15)
set keep_power = "$&power"
destroy all

* ONE-CODE SETTLING
* Every code change up and down, with the segments idle. The error left 1 ns after the code
* edge is taken against the operating point of the new code, so switch leakage is not counted.
* A 5 ps step reads the same errors as 2 ps to five digits at ss_hot, in half the time.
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
  tran 5p 1.15n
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

* RIPPLE ON THE FINE LINE
* Every code runs from its own operating point with the segments idle, and FINE, vfine and each
* node C are written for one period, 1.285 to 1.535 ns, whose ends lie between the crossings at
* every corner. benches/dacripple.py samples FINE wherever a node C crosses half the supply, on both
* edges. Each code's spread is within 0.18 mV of the one read a period from 2.235 ns, and a 0.5 ps
* step moves it by 0.02 mV.
alter @vph0[pulse] = [ 0 $&vhi 20e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph1[pulse] = [ 0 $&vhi 82.5e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph2[pulse] = [ 0 $&vhi 145e-12 15e-12 15e-12 110e-12 250e-12 ]
alter @vph3[pulse] = [ 0 $&vhi 207.5e-12 15e-12 15e-12 110e-12 250e-12 ]
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let z0 = g0[$code] * vhi
  let z1 = g1[$code] * vhi
  let z2 = g2[$code] * vhi
  let z3 = g3[$code] * vhi
  alter @vd0[pwl] = [ 0 $&z0 100e-12 $&z0 115e-12 $&z0 ]
  alter @vd1[pwl] = [ 0 $&z1 100e-12 $&z1 115e-12 $&z1 ]
  alter @vd2[pwl] = [ 0 $&z2 100e-12 $&z2 115e-12 $&z2 ]
  alter @vd3[pwl] = [ 0 $&z3 100e-12 $&z3 115e-12 $&z3 ]
  tran 1p 1.535n 1.285n
  set table = dac_ripple_code{$code}.txt
  wrdata $table v(fine) v(xdac.vfine) v(xseg1.xseg.c) v(xseg2.xseg.c) v(xseg3.xseg.c) v(xseg4.xseg.c)
  + v(xslave.xseg.c)
  destroy all
end

echo "dac_power_uw = $keep_power"
echo "dac_settle_worst = $keep_settle"
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc
.end
