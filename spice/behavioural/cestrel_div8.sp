* Behavioural stand-in: cestrel_div8

.subckt cestrel_div8 IN CKDIV VDD VSS
Asense [IN] [in_d] div_adc
Adiv2 vhigh in_d null null div2 div2b div_tff
Adiv4 vhigh div2b null null div4 div4b div_tff
Adiv8 vhigh div4b null null div8 div8b div_tff
Ahigh vhigh div_one
Aout [div8] [CKDIV] div_dac
.model div_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model div_tff d_tff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=10p fall_delay=10p ic=0)
.model div_one d_pullup(load=0)
.model div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends cestrel_div8
