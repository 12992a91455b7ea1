* Cestrel slave line

.subckt cestrel_slave IN OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4
+ SELB5 SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS
Xseg5 IN OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7
+ BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_segment
.ends cestrel_slave
