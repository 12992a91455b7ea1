cestrel_outbuf edge and power into 20 fF at 4.0 GHz

vdd vdd 0 {vdd}
vddout vddout 0 {vdd}

* CLOCK THROUGH A FANOUT BUFFER
vclk src 0 pulse(0 {vdd} 20p 15p 15p 110p 250p)
rclk src in 50
xfan in ck vdd 0 cestrel_fanout

* The port load is the specification's 20 fF and does not follow cap_scale.
xout ck out vddout 0 cestrel_outbuf
cload out 0 20f

* WIRE LOADS
cwire_in in 0 {0.15f*wire_scale*cap_scale}
cwire_ck ck 0 {0.15f*wire_scale*cap_scale}
cwire_out out 0 {0.15f*wire_scale*cap_scale}

.tran 0.5p 1.1n
.meas tran rise20 when v(out)={0.2*vdd} rise=3
.meas tran rise80 when v(out)={0.8*vdd} rise=3
.meas tran fall80 when v(out)={0.8*vdd} fall=3
.meas tran fall20 when v(out)={0.2*vdd} fall=3
.meas tran out_rise_ps param='1e12*(rise80 - rise20)'
.meas tran out_fall_ps param='1e12*(fall20 - fall80)'
.meas tran out_edge_ps param='max(out_rise_ps, out_fall_ps)'
.meas tran supply_current avg i(vddout) from=520p to=1020p
.meas tran outbuf_power_mw param='-1e3*vdd*supply_current'

.end
