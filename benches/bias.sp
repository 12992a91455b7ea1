cestrel_bias tail current into cestrel_inbuf, input common mode 0.45 V to 0.60 V

* Keep rload equal to R1 and R2 of cestrel_inbuf. The tail current is read
* from the drop across the two loads, which carry all of it at DC.
.param rload=800

vdd vdd 0 {vdd}
vddbias vddbias 0 {vdd}

* BALANCED INPUT, 50 OHM A SIDE
vcm cm 0 0.45
rckp cm ckp 50
rckn cm ckn 50

xbias ckp ckn nbias vddbias 0 cestrel_bias
xinbuf ckp ckn nbias ck0 vdd 0 cestrel_inbuf

* WIRE LOADS
cwire_ckp ckp 0 {0.15f*wire_scale*cap_scale}
cwire_ckn ckn 0 {0.15f*wire_scale*cap_scale}
cwire_nbias nbias 0 {0.15f*wire_scale*cap_scale}
cwire_ck0 ck0 0 {0.15f*wire_scale*cap_scale}

.dc vcm 0.45 0.60 0.05
.meas dc tail_current_cm045_ua find par('1e6*(2*vdd - v(xinbuf.outp) - v(xinbuf.outn))/(rload*res_scale)') at=0.45
.meas dc tail_current_cm060_ua find par('1e6*(2*vdd - v(xinbuf.outp) - v(xinbuf.outn))/(rload*res_scale)') at=0.60

* The row's band is centred on tail_centre_ua, so the common mode farther from it
* has the smaller margin. A failed end leaves tail_current_ua failed as well.
.param tail_centre_ua=448
.meas dc tail_current_ua param='abs(tail_current_cm060_ua - tail_centre_ua) > abs(tail_current_cm045_ua - tail_centre_ua) ? tail_current_cm060_ua : tail_current_cm045_ua'
.meas dc nbias_mv find par('1e3*v(nbias)') at=0.45
.meas dc bias_power_mw find par('-1e3*vdd*i(vddbias)') at=0.45

.end
