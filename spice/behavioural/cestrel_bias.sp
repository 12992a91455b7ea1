* Behavioural stand-in: cestrel_bias

.subckt cestrel_bias CKP CKN NBIAS VDD VSS
Bbias NBIAS VSS V = 0.4
.ends cestrel_bias
