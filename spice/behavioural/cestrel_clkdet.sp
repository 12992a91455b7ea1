* Behavioural stand-in: cestrel_clkdet

.subckt cestrel_clkdet CKDIV CLKOK VDD VSS
Bok CLKOK VSS V = V(VDD,VSS)
.ends cestrel_clkdet
