* Cestrel analog top

.subckt cestrel_top CKP CKN OUT0 OUT90 CKDIV LATE CLKOK C0 C1 C2 C3 C4 C5 C6 C7 B0 B1 B2 B3 B4 B5 B6
+ B7 FON FOFF FVF D0 D1 D2 D3 VDD VSS
Xbias CKP CKN nbias VDD VSS cestrel_bias
Xinbuf CKP CKN nbias ck0 VDD VSS cestrel_inbuf

* CK0 FANOUT
Xfan_master ck0 ck_master VDD VSS cestrel_fanout
Xfan_slave ck0 ck_slave VDD VSS cestrel_fanout
Xfan_ref ck0 ck_ref VDD VSS cestrel_fanout
Xfan_div ck0 ck_div VDD VSS cestrel_fanout
Xfan_out0 ck0 ck_out0 VDD VSS cestrel_fanout
Xfan_cancel ck0 ck_cancel VDD VSS cestrel_fanout

* DELAY LINES
Xmaster ck_master ckd SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5
+ SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_master
Xslave ck_slave ck90 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5
+ SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_slave

* KICK CANCELLER
* Its node D swings against the slave's node C, so the slave's unit charge on FINE and the bank lines
* is taken back at the same time. The master segments cancel each other in pairs half a period apart.
Xcancel ck_cancel BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_kickcancel

* DETECTOR AND DIVIDER
Xpd ck_ref ckd CKDIV LATE VDD VSS cestrel_pd
Xdiv ck_div CKDIV VDD VSS cestrel_div8
Xclkdet CKDIV CLKOK VDD VSS cestrel_clkdet

* CODE PATH
Xcodebuf CKDIV C0 C1 C2 C3 C4 C5 C6 C7 B0 B1 B2 B3 B4 B5 B6 B7 FON FOFF SEL0 SEL1 SEL2 SEL3 SEL4
+ SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5
+ BANK6 BANK7 FINE VDD VSS cestrel_codebuf
Xdac D0 D1 D2 D3 FVF FINE VDD VSS cestrel_dac

* OUTPUTS
Xout90 ck90 OUT90 VDD VSS cestrel_outbuf
Xout0 ck_out0 OUT0 VDD VSS cestrel_outbuf

* WIRE LOAD
Cwire_nbias nbias VSS {0.15f*wire_scale*cap_scale}
Cwire_ck0 ck0 VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_master ck_master VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_slave ck_slave VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_ref ck_ref VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_div ck_div VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_out0 ck_out0 VSS {0.15f*wire_scale*cap_scale}
Cwire_ck_cancel ck_cancel VSS {0.15f*wire_scale*cap_scale}
Cwire_ckd ckd VSS {0.15f*wire_scale*cap_scale}
Cwire_ck90 ck90 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL0 SEL0 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL1 SEL1 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL2 SEL2 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL3 SEL3 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL4 SEL4 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL5 SEL5 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL6 SEL6 VSS {0.15f*wire_scale*cap_scale}
Cwire_SEL7 SEL7 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB0 SELB0 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB1 SELB1 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB2 SELB2 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB3 SELB3 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB4 SELB4 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB5 SELB5 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB6 SELB6 VSS {0.15f*wire_scale*cap_scale}
Cwire_SELB7 SELB7 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK0 BANK0 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK1 BANK1 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK2 BANK2 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK3 BANK3 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK4 BANK4 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK5 BANK5 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK6 BANK6 VSS {0.15f*wire_scale*cap_scale}
Cwire_BANK7 BANK7 VSS {0.15f*wire_scale*cap_scale}
Cwire_FINE FINE VSS {0.15f*wire_scale*cap_scale}
.ends cestrel_top
