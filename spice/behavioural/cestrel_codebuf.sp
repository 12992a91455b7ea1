* Behavioural stand-in: cestrel_codebuf

.subckt cestrel_codebuf CKDIV C0 C1 C2 C3 C4 C5 C6 C7 B0 B1 B2 B3 B4 B5 B6 B7 FON FOFF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7
+ BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS
Asense [CKDIV C0 C1 C2 C3 C4 C5 C6 C7 B0 B1 B2 B3 B4 B5 B6 B7 FON FOFF]
+ [ck cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 bd0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 fond foffd] cb_adc
Ackb ck ckb cb_inv

* RETIMING ON THE FALLING EDGE
* Digital nodes carry a d suffix because node names ignore case, so b0 would be the port B0.
Ar0 bd0 ckb null null q0 qb0 cb_dff
Ar1 bd1 ckb null null q1 qb1 cb_dff
Ar2 bd2 ckb null null q2 qb2 cb_dff
Ar3 bd3 ckb null null q3 qb3 cb_dff
Ar4 bd4 ckb null null q4 qb4 cb_dff
Ar5 bd5 ckb null null q5 qb5 cb_dff
Ar6 bd6 ckb null null q6 qb6 cb_dff
Ar7 bd7 ckb null null q7 qb7 cb_dff
Arfon fond ckb null null qfon qfonb cb_dff
Arfoff foffd ckb null null qfoff qfoffb cb_dff

* DRIVERS
Asel [cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7] [SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7] cb_dac
Ac0 cd0 cb0 cb_inv
Ac1 cd1 cb1 cb_inv
Ac2 cd2 cb2 cb_inv
Ac3 cd3 cb3 cb_inv
Ac4 cd4 cb4 cb_inv
Ac5 cd5 cb5 cb_inv
Ac6 cd6 cb6 cb_inv
Ac7 cd7 cb7 cb_inv
Aselb [cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7] [SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7] cb_dac
Abank [qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7] [BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7] cb_dac
Afine [qfon qfoff] [fon_v foff_v] cb_dac
Son FINE VSS fon_v VSS cb_switch
Soff FINE VDD foff_v VSS cb_switch
.model cb_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model cb_inv d_inverter(rise_delay=1p fall_delay=1p)
.model cb_dff d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=5p fall_delay=5p ic=0)
.model cb_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.model cb_switch sw(vt=0.35 vh=0.05 ron=500 roff=1g)
.ends cestrel_codebuf
