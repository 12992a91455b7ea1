v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck0 fanout, a copy of the segment output stage} -60 -200 0 0 0.3 0.3 {}
T {4 fins: mismatch floor for delay devices} -120 -120 0 0 0.2 0.2 {}
T {6 fins: drives one segment input (4+4 fins) and wire} 140 120 0 0 0.2 0.2 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} 340 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p4 lab=VSS}
N -160 0 -20 0 {lab=IN}
N -20 -50 -20 50 {lab=IN}
N 20 -20 20 20 {lab=MID}
N 20 0 180 0 {lab=MID}
N 180 -50 180 50 {lab=MID}
N 220 -20 220 20 {lab=OUT}
N 220 0 340 0 {lab=OUT}
C {lab_wire.sym} 100 0 0 0 {name=l9 lab=MID}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {pfet.sym} 200 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 200 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l8 lab=VSS}
