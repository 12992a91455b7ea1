* Behavioural stand-in: cestrel_inbuf

.subckt cestrel_inbuf CKP CKN NBIAS CK0 VDD VSS
Bcomp ck_ideal VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(CKP) - V(CKN)) / 0.02))
Redge ck_ideal CK0 1k
Cedge CK0 VSS 8f
.ends cestrel_inbuf
