cestrel_codebuf bank exchange with skewed logic inputs

* SUPPLY AND CKDIV
* CKDIV starts high, so the first falling edge (0.3 ns) loads the starting state.
* The exchanges are captured on the falling edges at 2.3, 4.3, 6.3 and 8.3 ns.
vdd vdd 0 {vdd}
vckdiv ckdiv_source 0 pulse({vdd} 0 0.3n 30p 30p 970p 2n)
rckdiv ckdiv_source ckdiv 200

* LOGIC INPUTS
* B3 leads FON and FOFF by 30 ps in the first two exchanges and trails them in the last two.
.param edge=20p
.param up_bank=1.4n up_fine=1.43n down_bank=3.4n down_fine=3.43n
.param up2_fine=5.4n up2_bank=5.43n down2_fine=7.4n down2_bank=7.43n
vb3 b3_source 0 pwl(0 0 {up_bank} 0 {up_bank+edge} {vdd} {down_bank} {vdd} {down_bank+edge} 0
+ {up2_bank} 0 {up2_bank+edge} {vdd} {down2_bank} {vdd} {down2_bank+edge} 0)
vfon fon_source 0 pwl(0 {vdd} {up_fine} {vdd} {up_fine+edge} 0 {down_fine} 0 {down_fine+edge} {vdd}
+ {up2_fine} {vdd} {up2_fine+edge} 0 {down2_fine} 0 {down2_fine+edge} {vdd})
vfoff foff_source 0 pwl(0 0 {up_fine} 0 {up_fine+edge} {vdd} {down_fine} {vdd} {down_fine+edge} 0
+ {up2_fine} 0 {up2_fine+edge} {vdd} {down2_fine} {vdd} {down2_fine+edge} 0)
vc0 c0_source 0 pwl(0 {vdd} 1.4n {vdd} {1.4n+edge} 0)
vc1 c1_source 0 pwl(0 0 1.4n 0 {1.4n+edge} {vdd})
rb3 b3_source b3 200
rfon fon_source fon 200
rfoff foff_source foff 200
rc0 c0_source c0 200
rc1 c1_source c1 200

* CODE BUFFER
* Bank units 0 to 2 are on and 4 to 7 off, so bank unit 3 exchanges with the fine line.
xdut ckdiv c0 c1 0 0 0 0 0 0
+ vdd vdd vdd b3 0 0 0 0 fon foff
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 fine vdd 0 cestrel_codebuf

* SEGMENT CLOCK NODES
* Master segments 1 to 4 are a quarter period apart at 4.0 GHz, and the slave shares the phase of segment 1.
vseg1 seg1_source 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vseg2 seg2_source 0 pulse(0 {vdd} 62.5p 15p 15p 110p 250p)
vseg3 seg3_source 0 pulse(0 {vdd} 125p 15p 15p 110p 250p)
vseg4 seg4_source 0 pulse(0 {vdd} 187.5p 15p 15p 110p 250p)
rseg1 seg1_source seg1 50
rseg2 seg2_source seg2 50
rseg3 seg3_source seg3 50
rseg4 seg4_source seg4 50
* The kick canceller's node D swings against the slave's node C.
vcancel cancel_source 0 pulse({vdd} 0 0 15p 15p 110p 250p)
rcancel cancel_source cancel 50

* LOADS
* A unit as drawn in cestrel_segment, and one side of a tap-select gate, both with their junctions.
.subckt unit line gate
nunit line gate line 0 nmos_lvt l=128n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
.ends
.subckt tapgate sel selb tap mux vdd
nselect tap sel mux 0 nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
nselectb tap selb mux vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
.ends

* BANK 3 AND FINE-LINE UNITS
xbank1 bank3 seg1 unit
xbank2 bank3 seg2 unit
xbank3 bank3 seg3 unit
xbank4 bank3 seg4 unit
xbank5 bank3 seg1 unit
xbank6 bank3 cancel unit
xfine1 fine seg1 unit
xfine2 fine seg2 unit
xfine3 fine seg3 unit
xfine4 fine seg4 unit
xfine5 fine seg1 unit
xfine6 fine cancel unit

* DAC switch, open, with vfine at the off level, both devices at the 48 fins of cestrel_dac
nswitch fine 0 vdd 0 nmos_lvt l=20n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={48*2.7e-08+5.4e-08} pdej={48*2.7e-08+5.4e-08}
nswitchb fine vdd vdd vdd pmos_lvt l=20n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={48*2.7e-08+5.4e-08} pdej={48*2.7e-08+5.4e-08}

* TAP SELECT GATES ON BIT 1
xtap1 sel1 selb1 seg1 seg1 vdd tapgate
xtap2 sel1 selb1 seg2 seg2 vdd tapgate
xtap3 sel1 selb1 seg3 seg3 vdd tapgate
xtap4 sel1 selb1 seg4 seg4 vdd tapgate
xtap5 sel1 selb1 seg1 seg1 vdd tapgate

* The flop nodes that float at the operating point leave the matrix singular at ff_cold,
* so every node gets 10 Gohm to ground. That bleeds a held node by well under a millivolt in half a CKDIV cycle.
.option rshunt=1e10
.csparam vdd_bench={vdd}

.control
tran 0.5p 8.45n 0 0.5p
let half = vdd_bench/2
let low = 0.2*vdd_bench
let high = 0.8*vdd_bench

* CROSSINGS
* Every result starts at -1, because a failed meas leaves the old value in place.
let ck_up_b = -1
let ck_down_b = -1
let ck_up_f = -1
let ck_down_f = -1
let bank_up_b = -1
let fine_up_b = -1
let bank_down_b = -1
let fine_down_b = -1
let bank_up_f = -1
let fine_up_f = -1
let bank_down_f = -1
let fine_down_f = -1
meas tran ck_up_b when v(ckdiv)=half fall=2
meas tran ck_down_b when v(ckdiv)=half fall=3
meas tran ck_up_f when v(ckdiv)=half fall=4
meas tran ck_down_f when v(ckdiv)=half fall=5
meas tran bank_up_b when v(bank3)=half fall=1 td=2.2n
meas tran fine_up_b when v(fine)=half rise=1 td=2.2n
meas tran bank_down_b when v(bank3)=half rise=1 td=4.2n
meas tran fine_down_b when v(fine)=half fall=1 td=4.2n
meas tran bank_up_f when v(bank3)=half fall=1 td=6.2n
meas tran fine_up_f when v(fine)=half rise=1 td=6.2n
meas tran bank_down_f when v(bank3)=half rise=1 td=8.2n
meas tran fine_down_f when v(fine)=half fall=1 td=8.2n

* EDGES
let bank_fall = -1
let bank_rise = -1
let fine_rise = -1
let fine_fall = -1
meas tran bank_fall trig v(bank3) val=high fall=1 td=2.2n targ v(bank3) val=low fall=1 td=2.2n
meas tran bank_rise trig v(bank3) val=low rise=1 td=4.2n targ v(bank3) val=high rise=1 td=4.2n
meas tran fine_rise trig v(fine) val=low rise=1 td=2.2n targ v(fine) val=high rise=1 td=2.2n
meas tran fine_fall trig v(fine) val=high fall=1 td=4.2n targ v(fine) val=low fall=1 td=4.2n

* SELECT LINES
let sel_rise = -1
let selb_fall = -1
meas tran sel_rise trig v(c1) val=half rise=1 targ v(sel1) val=half rise=1
meas tran selb_fall trig v(c1) val=half rise=1 targ v(selb1) val=half fall=1

* HELD LINES
* Bank 3 is held low from 2.5 to 4.25 ns and high from 4.5 to 6.25 ns while the units are clocked.
let held_low_max = -1
let held_high_min = -1
let bank0_max = -1
let bank7_min = -1
meas tran held_low_max max v(bank3) from=2.5n to=4.25n
meas tran held_high_min min v(bank3) from=4.5n to=6.25n
meas tran bank0_max max v(bank0) from=0.5n to=8.45n
meas tran bank7_min min v(bank7) from=0.5n to=8.45n

let meas_failed = (ck_up_b eq -1) + (ck_down_b eq -1) + (ck_up_f eq -1) + (ck_down_f eq -1)
let meas_failed = meas_failed + (bank_up_b eq -1) + (fine_up_b eq -1) + (bank_down_b eq -1) + (fine_down_b eq -1)
let meas_failed = meas_failed + (bank_up_f eq -1) + (fine_up_f eq -1) + (bank_down_f eq -1) + (fine_down_f eq -1)
let meas_failed = meas_failed + (bank_fall eq -1) + (bank_rise eq -1) + (fine_rise eq -1) + (fine_fall eq -1)
let meas_failed = meas_failed + (sel_rise eq -1) + (selb_fall eq -1)
let meas_failed = meas_failed + (held_low_max eq -1) + (held_high_min eq -1) + (bank0_max eq -1) + (bank7_min eq -1)

* FIGURES
let exchange_skew_ps = 1e12*max(max(abs(bank_up_b - fine_up_b), abs(bank_down_b - fine_down_b)), max(abs(bank_up_f - fine_up_f), abs(bank_down_f - fine_down_f)))
let skew_up_ps = 1e12*(bank_up_b - fine_up_b)
let skew_down_ps = 1e12*(bank_down_b - fine_down_b)
let bank_delay_ps = 1e12*max(max(bank_up_b - ck_up_b, bank_down_b - ck_down_b), max(bank_up_f - ck_up_f, bank_down_f - ck_down_f))
let fine_delay_ps = 1e12*max(max(fine_up_b - ck_up_b, fine_down_b - ck_down_b), max(fine_up_f - ck_up_f, fine_down_f - ck_down_f))
let bank_edge_ps = 1e12*max(bank_fall, bank_rise)
let fine_edge_ps = 1e12*max(fine_rise, fine_fall)
let sel_delay_ps = 1e12*max(sel_rise, selb_fall)
let bank_kick_mv = 1e3*max(held_low_max, vdd_bench - held_high_min)
let static_line_mv = 1e3*max(bank0_max, vdd_bench - bank7_min)
print meas_failed
print exchange_skew_ps
print skew_up_ps
print skew_down_ps
print bank_delay_ps
print fine_delay_ps
print bank_edge_ps
print fine_edge_ps
print sel_delay_ps
print bank_kick_mv
print static_line_mv
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
.endc
.end
