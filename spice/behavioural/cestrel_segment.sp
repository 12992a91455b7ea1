* Behavioural stand-in: cestrel_segment

* Delay is 45 ps plus 10 ps a coarse tap plus 1.6 ps a bank unit, with the
* fine unit counted by how far FINE sits below VDD. Units are on at VSS.
.subckt cestrel_segment IN OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7
+ BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS
Btap taps VSS V = (V(SEL1) + 2*V(SEL2) + 3*V(SEL3) + 4*V(SEL4) + 5*V(SEL5) + 6*V(SEL6) + 7*V(SEL7)) / V(VDD,VSS)
Bunits units VSS V = (8*V(VDD) - V(BANK0) - V(BANK1) - V(BANK2) - V(BANK3) - V(BANK4) - V(BANK5) - V(BANK6) - V(BANK7) + V(VDD) - V(FINE)) / V(VDD,VSS)
Bcontrol control VSS V = (45p + 10p*V(taps) + 1.6p*V(units) - 40p) / 150p
Adelay IN OUT control segment_delay
.model segment_delay delay(delay=45p buffer_size=40000 has_delay_cnt=true delmin=40p delmax=190p)
.ends cestrel_segment
