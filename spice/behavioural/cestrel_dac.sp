* Behavioural stand-in: cestrel_dac

* vfine = VDD (1 - d/16), with d decoded from the Gray code on D3..D0.
.subckt cestrel_dac D0 D1 D2 D3 FVF FINE VDD VSS
Bb3 b3 VSS V = V(D3) > 0.35 ? 1 : 0
Bb2 b2 VSS V = (V(D2) > 0.35) != (V(b3) > 0.5) ? 1 : 0
Bb1 b1 VSS V = (V(D1) > 0.35) != (V(b2) > 0.5) ? 1 : 0
Bb0 b0 VSS V = (V(D0) > 0.35) != (V(b1) > 0.5) ? 1 : 0
Blevel level VSS V = V(VDD,VSS) * (1 - (8*V(b3) + 4*V(b2) + 2*V(b1) + V(b0)) / 16)
Rstring level vfine 5k
Cdecouple vfine VSS 20f
Sfine vfine FINE FVF VSS dac_switch
.model dac_switch sw(vt=0.35 vh=0.05 ron=2k roff=1g)
.ends cestrel_dac
