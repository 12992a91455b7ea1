v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -220 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} -400 -60 0 1 {name=p4 lab=VSS}
T {detector clock path replica, placed ahead of segment 1} -400 -560 0 0 0.3 0.3 {}
C {pfet.sym} 0 -190 0 0 {name=NINP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -190 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=VDD}
C {nfet.sym} 0 -70 0 0 {name=NINN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 -70 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=VSS}
C {pfet.sym} 300 -190 0 0 {name=NOUTP model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 320 -220 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -190 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 320 -160 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -190 0 1 {name=l12 lab=VDD}
C {nfet.sym} 300 -70 0 0 {name=NOUTN model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 320 -100 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 280 -70 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 -40 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=VSS}
T {4 then 9 fins: the second stage loads MID as the 12-fin clock driver of cestrel_pd loads CKRB, 8.01 ps against an aperture of 8.44 ps (pd bench, tt)} -40 -300 0 0 0.2 0.2 {}
