cestrel_clkdet time-out after CKDIV stops low and high, and no flag at 375 and 625 MHz

* SUPPLY
vdd vdd 0 {vdd}

* CKDIV
* 375 MHz until it stops low (26 ns), 375 MHz again from 63.9 ns until it stops high (91.5 ns),
* then 625 MHz from 130 ns. Each switch happens where both sides sit at the same level,
* so every CKDIV edge is a real 30 ps edge.
v375 clock375 0 pulse(0 {vdd} 0 30p 30p 1.3033n 2.6667n)
v625 clock625 0 pulse(0 {vdd} 0 30p 30p 0.77n 1.6n)
bckdiv ckdiv_source 0 v = time < 26n ? v(clock375) : time < 63.9n ? 0 : time < 91.5n ? v(clock375) : time < 130n ? v(vdd) : v(clock625)
rckdiv ckdiv_source ckdiv 200

xdut ckdiv clkok vdd 0 cestrel_clkdet

* LOGIC INPUT ON CLKOK
nloadp clkok_load clkok vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}
nloadn clkok_load clkok 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}

* WIRE LOADS
cwire_ckdiv ckdiv 0 {0.15f*wire_scale*cap_scale}
cwire_clkok clkok 0 {0.15f*wire_scale*cap_scale}

.csparam vdd_bench={vdd}

.control
* The step limit is 0.9 ps, not 1 ps. With 1 ps steps and the wire loads doubled at tt, a step
* ended a hair before the 375 MHz edge at 13.33 ns and the run stopped on a time step too small.
tran 1p 150n 0 0.9p
let half = vdd_bench/2

* Every result starts at -1, because a failed meas leaves the old value in place.
let last_fall = -1
let flag_low = -1
let last_rise = -1
let flag_high = -1
let restart375 = -1
let back375 = -1
let restart625 = -1
let back625 = -1
let clkok_375_first = -1
let clkok_375_second = -1
let clkok_625 = -1
let alive_375 = -1
let alive_625 = -1
let supply_current = -1

* STOPPED CLOCK
meas tran last_fall when v(ckdiv)=half fall=1 td=25n
meas tran flag_low when v(clkok)=half fall=1 td=26n
meas tran last_rise when v(ckdiv)=half rise=1 td=90.5n
meas tran flag_high when v(clkok)=half fall=1 td=91n

* RESTART
meas tran restart375 when v(ckdiv)=half rise=1 td=63.9n
meas tran back375 when v(clkok)=half rise=1 td=63.9n
meas tran restart625 when v(ckdiv)=half fall=1 td=130n
meas tran back625 when v(clkok)=half rise=1 td=130n

* RUNNING CLOCK
meas tran clkok_375_first min v(clkok) from=10n to=25.3n
meas tran clkok_375_second min v(clkok) from=70n to=90.6n
meas tran clkok_625 min v(clkok) from=135n to=150n
meas tran alive_375 min v(xdut.alive) from=10n to=25.3n
meas tran alive_625 min v(xdut.alive) from=135n to=150n
meas tran supply_current avg i(vdd) from=10n to=23.3333n

let meas_failed = (last_fall eq -1) + (flag_low eq -1) + (last_rise eq -1) + (flag_high eq -1)
let meas_failed = meas_failed + (restart375 eq -1) + (back375 eq -1) + (restart625 eq -1) + (back625 eq -1)
let meas_failed = meas_failed + (clkok_375_first eq -1) + (clkok_375_second eq -1) + (clkok_625 eq -1)
let meas_failed = meas_failed + (alive_375 eq -1) + (alive_625 eq -1) + (supply_current eq -1)

* FIGURES
let clkdet_flag_low_ns = 1e9*(flag_low - last_fall)
let clkdet_flag_high_ns = 1e9*(flag_high - last_rise)
let clkdet_return_ns = 1e9*max(back375 - restart375, back625 - restart625)
let clkok_min_running_v = min(min(clkok_375_first, clkok_375_second), clkok_625)
let alive_min_375_v = alive_375
let alive_min_625_v = alive_625
let clkdet_power_uw = -1e6*vdd_bench*supply_current
print meas_failed
print clkdet_flag_low_ns
print clkdet_flag_high_ns
print clkdet_return_ns
print clkok_min_running_v
print alive_min_375_v
print alive_min_625_v
print clkdet_power_uw
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc
.end
