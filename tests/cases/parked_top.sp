* test top for the parked input path

.subckt cestrel_top CKP CKN CKDIV CLKOK VDD VSS
Xbias nbias VDD VSS cestrel_bias
Xinbuf CKP CKN nbias ck0 VDD VSS cestrel_inbuf
Xfan_master ck0 ck_master VDD VSS cestrel_fanout
Xfan_div ck0 ck_div VDD VSS cestrel_fanout
Xmaster ck_master ckd VDD VSS cestrel_master
* DETECTOR AND DIVIDER
Xdiv ck_div CKDIV VDD VSS cestrel_div8
Xclkdet CKDIV CLKOK
+ VDD VSS cestrel_clkdet
Cwire_nbias nbias VSS {0.15f*wire_scale*cap_scale}
Cwire_ck0 ck0 VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_div ck_div VSS {0.15f*wire_scale*cap_scale}
Cwire_ckd ckd VSS {0.15f*wire_scale*cap_scale}
.ends cestrel_top

.subckt other A B
Xbias a b cestrel_bias
.ends other
