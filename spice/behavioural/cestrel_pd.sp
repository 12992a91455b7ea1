* Behavioural stand-in: cestrel_pd

* Retimed on the falling CKDIV edge, as the transistor detector is.

.subckt cestrel_pd CKR CKD CKDIV LATE VDD VSS
Asense [CKR CKD CKDIV] [ckr_d ckd_d ckdiv_d] pd_adc
Ainvert ckdiv_d ckdiv_b pd_inv
Asample ckd_d ckr_d null null decision decision_b pd_dff
Aretime decision ckdiv_b null null late_d late_b pd_dff
Aout [late_d] [LATE] pd_dac
.model pd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model pd_dff d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=10p fall_delay=10p ic=0)
.model pd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends cestrel_pd
