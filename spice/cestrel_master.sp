* Cestrel master line

.subckt cestrel_master IN CKD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4
+ SELB5 SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS
Xreplica IN seg_in1 VDD VSS cestrel_pdreplica

* SEGMENTS
Xseg1 seg_in1 seg_in2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5
+ SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_segment
Xseg2 seg_in2 seg_in3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5
+ SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_segment
Xseg3 seg_in3 seg_in4 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5
+ SELB6 SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_segment
Xseg4 seg_in4 CKD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6
+ SELB7 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BANK6 BANK7 FINE VDD VSS cestrel_segment

* WIRE LOAD
Cwire1 seg_in1 VSS {0.15f*wire_scale*cap_scale}
Cwire2 seg_in2 VSS {0.15f*wire_scale*cap_scale}
Cwire3 seg_in3 VSS {0.15f*wire_scale*cap_scale}
Cwire4 seg_in4 VSS {0.15f*wire_scale*cap_scale}
.ends cestrel_master
