v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUT0 and OUT90 output buffer} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} 340 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p4 lab=VSS}
N -160 0 -20 0 {lab=IN}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
N -20 -50 -20 50 {lab=IN}
N 20 -20 20 20 {lab=MID}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
N 20 0 180 0 {lab=MID}
C {lab_wire.sym} 100 0 0 0 {name=l5 lab=MID}
C {pfet.sym} 200 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=28}
C {nfet.sym} 200 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=24}
N 180 -50 180 50 {lab=MID}
N 220 -20 220 20 {lab=OUT}
C {lab_pin.sym} 220 -80 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -50 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 80 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l9 lab=VSS}
N 220 0 340 0 {lab=OUT}
T {4+4 fins: exactly a segment input} -120 -120 0 0 0.2 0.2 {}
T {28/24 fins: 20 fF in under 25 ps at ss_hot,
P wider so rise matches fall} 140 120 0 0 0.2 0.2 {}
