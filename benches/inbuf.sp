cestrel_inbuf at 4.0 GHz, 400 mVppd, common mode 0.45 V and 0.60 V

* SUPPLIES
vdd vdd 0 {vdd}
vddin vddin 0 {vdd}
vddbias vddbias 0 {vdd}

* CML SOURCE, 50 OHM A SIDE
vckp srcp 0 sin(0.45 0.1 4g)
vckn srcn 0 sin(0.45 -0.1 4g)
rckp srcp ckp 50
rckn srcn ckn 50

* DUT AND BIAS
xbias ckp ckn nbias vddbias 0 cestrel_bias
xinbuf ckp ckn nbias ck0 vddin 0 cestrel_inbuf

* CK0 LOAD: SIX FANOUT BUFFERS, EACH INTO A SEGMENT INPUT
* The sixth feeds the kick canceller, whose input stage is a segment input.
* The trunk carries one local-net wire estimate for each of its six branches.
ctrunk ck0 0 {0.9f*wire_scale*cap_scale}
xfan1 ck0 seg1 vdd 0 cestrel_fanout
xfan2 ck0 seg2 vdd 0 cestrel_fanout
xfan3 ck0 seg3 vdd 0 cestrel_fanout
xfan4 ck0 seg4 vdd 0 cestrel_fanout
xfan5 ck0 seg5 vdd 0 cestrel_fanout
xfan6 ck0 seg6 vdd 0 cestrel_fanout
xload1 seg1 vdd 0 segment_input
xload2 seg2 vdd 0 segment_input
xload3 seg3 vdd 0 segment_input
xload4 seg4 vdd 0 segment_input
xload5 seg5 vdd 0 segment_input
xload6 seg6 vdd 0 segment_input

.subckt segment_input IN VDD VSS
N1 OUT IN VDD VDD pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
N2 OUT IN VSS VSS nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}
cin IN VSS {0.15f*wire_scale*cap_scale}
.ends

.control
set noaskquit
set failed = 0

* The coupling capacitor settles with a 1 ns time constant, so measure
* over three cycles after 3 ns.
foreach cm 45 60
  alter vckp sin = [ 0.$cm 0.1 4g ]
  alter vckn sin = [ 0.$cm -0.1 4g ]
  tran 0.5p 4.1n
  let half = 0.5*v(vdd)[0]
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]

  * DUTY CYCLE
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let rise4 = -1
  let fall1 = -1
  let fall2 = -1
  let fall3 = -1
  meas tran rise1 when v(ck0)=$&half rise=1 td=3n
  meas tran rise2 when v(ck0)=$&half rise=2 td=3n
  meas tran rise3 when v(ck0)=$&half rise=3 td=3n
  meas tran rise4 when v(ck0)=$&half rise=4 td=3n
  meas tran fall1 when v(ck0)=$&half fall=1 td=$&rise1
  meas tran fall2 when v(ck0)=$&half fall=2 td=$&rise1
  meas tran fall3 when v(ck0)=$&half fall=3 td=$&rise1
  let duty = 100*(fall1 - rise1 + fall2 - rise2 + fall3 - rise3)/(rise4 - rise1)
  if rise1 < 0 or rise2 < 0 or rise3 < 0 or rise4 < 0 or fall1 < 0 or fall2 < 0 or fall3 < 0
    set failed = 1
  end

  * EDGES, 20 TO 80 PERCENT
  * Start each edge from a whole-swing point so both thresholds fall on one edge.
  let ck0_r20 = -1
  let ck0_r80 = -1
  let ck0_f80 = -1
  let ck0_f20 = -1
  let seg_r20 = -1
  let seg_r80 = -1
  let seg_f80 = -1
  let seg_f20 = -1
  meas tran ck0_r20 when v(ck0)=$&low rise=1 td=$&fall1
  meas tran ck0_r80 when v(ck0)=$&high rise=1 td=$&fall1
  meas tran ck0_f80 when v(ck0)=$&high fall=1 td=$&rise2
  meas tran ck0_f20 when v(ck0)=$&low fall=1 td=$&rise2
  meas tran seg_r20 when v(seg1)=$&low rise=1 td=$&fall1
  meas tran seg_r80 when v(seg1)=$&high rise=1 td=$&fall1
  meas tran seg_f80 when v(seg1)=$&high fall=1 td=$&rise2
  meas tran seg_f20 when v(seg1)=$&low fall=1 td=$&rise2
  if ck0_r20 < 0 or ck0_r80 < 0 or ck0_f80 < 0 or ck0_f20 < 0
    set failed = 1
  end
  if seg_r20 < 0 or seg_r80 < 0 or seg_f80 < 0 or seg_f20 < 0
    set failed = 1
  end
  let ck0_edge = 0.5e12*(ck0_r80 - ck0_r20 + ck0_f20 - ck0_f80)
  let seg_edge = 0.5e12*(seg_r80 - seg_r20 + seg_f20 - seg_f80)

  * PAIR GAIN AND FIRST-STAGE INPUT SLOPE AT THE RISING CROSSING
  let input_slope = deriv(v(ckp) - v(ckn))
  let output_slope = deriv(v(xinbuf.outp) - v(xinbuf.outn))
  let acin_slope = deriv(v(xinbuf.acin))
  let input_cross = -1
  let acin_cross = -1
  meas tran input_cross when v(ckp)=v(ckn) rise=1 td=3n
  meas tran acin_cross when v(xinbuf.acin)=v(xinbuf.trip) rise=1 td=3n
  if input_cross < 0 or acin_cross < 0
    set failed = 1
  end
  let slope_in = 0
  let slope_out = 0
  let slope_acin = 0
  meas tran slope_in find input_slope at=$&input_cross
  meas tran slope_out find output_slope at=$&input_cross
  meas tran slope_acin find acin_slope at=$&acin_cross
  if slope_in <= 0 or slope_out <= 0 or slope_acin <= 0
    set failed = 1
  end
  let gain = slope_out/slope_in
  let acin_mv_ps = 1e-9*slope_acin

  * POWER OVER WHOLE CYCLES
  let inbuf_current = 0
  let bias_current = 0
  meas tran inbuf_current avg i(vddin) from=$&rise1 to=$&rise4
  meas tran bias_current avg i(vddbias) from=$&rise1 to=$&rise4
  if inbuf_current >= 0 or bias_current >= 0
    set failed = 1
  end
  let inbuf_power = -1e3*inbuf_current*v(vdd)[0]
  let bias_power = -1e3*bias_current*v(vdd)[0]

  set duty_$cm = $&duty
  set ck0_edge_$cm = $&ck0_edge
  set seg_edge_$cm = $&seg_edge
  set inbuf_power_$cm = $&inbuf_power
  set bias_power_$cm = $&bias_power
  set gain_$cm = $&gain
  set acin_slope_$cm = $&acin_mv_ps
end

* FIGURES
if $failed > 0
  echo inbuf bench: a measurement failed
  quit 1
end
let duty_a = $duty_45
let duty_b = $duty_60
let duty_worst = duty_a
if abs(duty_b - 50) > abs(duty_a - 50)
  let duty_worst = duty_b
end
let ratio_a = $ck0_edge_45/$seg_edge_45
let ratio_b = $ck0_edge_60/$seg_edge_60
let ck0_edge_worst = $ck0_edge_45
let seg_edge_worst = $seg_edge_45
if abs(ratio_b - 1) > abs(ratio_a - 1)
  let ck0_edge_worst = $ck0_edge_60
  let seg_edge_worst = $seg_edge_60
end
let edge_ratio = ck0_edge_worst/seg_edge_worst
let inbuf_power_worst = $inbuf_power_45
if $inbuf_power_60 > $inbuf_power_45
  let inbuf_power_worst = $inbuf_power_60
end
let bias_power_worst = $bias_power_45
if $bias_power_60 > $bias_power_45
  let bias_power_worst = $bias_power_60
end
let gain_worst = $gain_45
if $gain_60 < $gain_45
  let gain_worst = $gain_60
end
let acin_slope_worst = $acin_slope_45
if $acin_slope_60 < $acin_slope_45
  let acin_slope_worst = $acin_slope_60
end
echo ck0_duty_cm045_pct = $duty_45
echo ck0_duty_cm060_pct = $duty_60
echo ck0_duty_pct = $&duty_worst
echo ck0_edge_ps = $&ck0_edge_worst
echo seg_edge_ps = $&seg_edge_worst
echo ck0_edge_ratio = $&edge_ratio
echo inbuf_power_mw = $&inbuf_power_worst
echo bias_power_mw = $&bias_power_worst
echo pair_gain = $&gain_worst
echo acin_slope_mv_ps = $&acin_slope_worst
* elapsed time, added up by scripts/datasheet.py
rusage totalcputime
quit 0
.endc

.end
