v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML tail bias, self-biased beta multiplier} -200 -280 0 0 0.3 0.3 {}
C {opin.sym} -200 -200 0 0 {name=p1 lab=NBIAS}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=VSS}
C {pfet.sym} 0 -100 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=PGATE}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {pfet.sym} 300 -100 0 1 {name=N2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=PGATE}
C {lab_pin.sym} 280 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=VDD}
T {8 fins: near 0.36 V source-gate, so N4
stays saturated at ss_hot} 340 -170 0 0 0.2 0.2 {}
C {nfet.sym} 0 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 60 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l9 lab=VSS}
C {nfet.sym} 300 60 0 1 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 60 0 1 {name=l10 lab=NBIAS}
C {lab_pin.sym} 280 60 0 0 {name=l11 lab=VSS}
N 20 -70 20 30 {lab=NBIAS}
N 280 -70 280 30 {lab=PGATE}
C {lab_wire.sym} 20 -20 0 0 {name=l12 lab=NBIAS}
C {lab_wire.sym} 280 -20 0 1 {name=l13 lab=PGATE}
N 280 90 280 130 {lab=DEGEN}
C {lab_wire.sym} 280 110 0 1 {name=l14 lab=DEGEN}
C {res.sym} 280 160 0 0 {name=R1 value="\{2.5k*res_scale\}"}
C {lab_pin.sym} 280 190 0 1 {name=l15 lab=VSS}
C {res.sym} -140 -20 0 0 {name=R2 value="\{500k*res_scale\}"}
C {lab_pin.sym} -140 -50 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -140 10 0 1 {name=l17 lab=NBIAS}
T {4 and 16 fins: the gate-voltage difference of the 1:4 pair
across R1 sets the current, the tail mirrors N3} 400 20 0 0 0.2 0.2 {}
T {2.5k: about 37 uA a branch} 420 160 0 0 0.2 0.2 {}
T {500k: start-up leak of 0.6 uA,
under 2% of the branch current} -400 40 0 0 0.2 0.2 {}
