v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p2 lab=BANK0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=BANK1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=BANK2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=BANK3}
C {ipin.sym} -300 200 0 0 {name=p6 lab=BANK4}
C {ipin.sym} -300 240 0 0 {name=p7 lab=BANK5}
C {ipin.sym} -300 280 0 0 {name=p8 lab=BANK6}
C {ipin.sym} -300 320 0 0 {name=p9 lab=BANK7}
C {ipin.sym} -300 360 0 0 {name=p10 lab=FINE}
C {iopin.sym} -300 400 0 1 {name=p11 lab=VDD}
C {iopin.sym} -300 440 0 1 {name=p12 lab=VSS}
T {kick canceller: node D swings against the slave's node C} 0 -240 0 0 0.3 0.3 {}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VDD}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=X}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {pfet.sym} 200 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 -50 0 0 {name=l9 lab=X}
C {lab_pin.sym} 220 -80 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -20 0 1 {name=l11 lab=E}
C {lab_pin.sym} 220 -50 0 1 {name=l12 lab=VDD}
C {nfet.sym} 200 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 50 0 0 {name=l13 lab=X}
C {lab_pin.sym} 220 20 0 1 {name=l14 lab=E}
C {lab_pin.sym} 220 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l16 lab=VSS}
C {pfet.sym} 400 -50 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 -50 0 0 {name=l17 lab=X}
C {lab_pin.sym} 420 -80 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=D}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=VDD}
C {nfet.sym} 400 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 380 50 0 0 {name=l21 lab=X}
C {lab_pin.sym} 420 20 0 1 {name=l22 lab=D}
C {lab_pin.sym} 420 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l24 lab=VSS}
C {pfet.sym} 600 -50 0 0 {name=N7 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 580 -50 0 0 {name=l25 lab=D}
C {lab_pin.sym} 620 -80 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -20 0 1 {name=l27 lab=T}
C {lab_pin.sym} 620 -50 0 1 {name=l28 lab=VDD}
C {nfet.sym} 600 50 0 0 {name=N8 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 580 50 0 0 {name=l29 lab=D}
C {lab_pin.sym} 620 20 0 1 {name=l30 lab=T}
C {lab_pin.sym} 620 80 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=l32 lab=VSS}
T {4+4 fins: a segment input, the load of every fanout buffer} -40 120 0 0 0.2 0.2 {}
T {4+4 fins: dummy load, so X and D take about as long as the slave's A, B and C} 160 160 0 0 0.2 0.2 {}
T {4 fins: the segment's node-C driver, so D's edge matches C's} 360 200 0 0 0.2 0.2 {}
T {6 fins: the T0 tap inverter's load on node C} 560 120 0 0 0.2 0.2 {}
C {nfet.sym} 120 300 0 0 {name=N9 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 100 300 0 0 {name=l33 lab=D}
C {lab_pin.sym} 140 270 0 1 {name=l34 lab=BANK0}
C {lab_pin.sym} 140 330 0 1 {name=l35 lab=BANK0}
C {lab_pin.sym} 140 300 0 1 {name=l36 lab=VSS}
C {nfet.sym} 220 300 0 0 {name=N10 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 200 300 0 0 {name=l37 lab=D}
C {lab_pin.sym} 240 270 0 1 {name=l38 lab=BANK1}
C {lab_pin.sym} 240 330 0 1 {name=l39 lab=BANK1}
C {lab_pin.sym} 240 300 0 1 {name=l40 lab=VSS}
C {nfet.sym} 320 300 0 0 {name=N11 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 300 300 0 0 {name=l41 lab=D}
C {lab_pin.sym} 340 270 0 1 {name=l42 lab=BANK2}
C {lab_pin.sym} 340 330 0 1 {name=l43 lab=BANK2}
C {lab_pin.sym} 340 300 0 1 {name=l44 lab=VSS}
C {nfet.sym} 420 300 0 0 {name=N12 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 400 300 0 0 {name=l45 lab=D}
C {lab_pin.sym} 440 270 0 1 {name=l46 lab=BANK3}
C {lab_pin.sym} 440 330 0 1 {name=l47 lab=BANK3}
C {lab_pin.sym} 440 300 0 1 {name=l48 lab=VSS}
C {nfet.sym} 520 300 0 0 {name=N13 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 500 300 0 0 {name=l49 lab=D}
C {lab_pin.sym} 540 270 0 1 {name=l50 lab=BANK4}
C {lab_pin.sym} 540 330 0 1 {name=l51 lab=BANK4}
C {lab_pin.sym} 540 300 0 1 {name=l52 lab=VSS}
C {nfet.sym} 620 300 0 0 {name=N14 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 600 300 0 0 {name=l53 lab=D}
C {lab_pin.sym} 640 270 0 1 {name=l54 lab=BANK5}
C {lab_pin.sym} 640 330 0 1 {name=l55 lab=BANK5}
C {lab_pin.sym} 640 300 0 1 {name=l56 lab=VSS}
C {nfet.sym} 720 300 0 0 {name=N15 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 700 300 0 0 {name=l57 lab=D}
C {lab_pin.sym} 740 270 0 1 {name=l58 lab=BANK6}
C {lab_pin.sym} 740 330 0 1 {name=l59 lab=BANK6}
C {lab_pin.sym} 740 300 0 1 {name=l60 lab=VSS}
C {nfet.sym} 820 300 0 0 {name=N16 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 800 300 0 0 {name=l61 lab=D}
C {lab_pin.sym} 840 270 0 1 {name=l62 lab=BANK7}
C {lab_pin.sym} 840 330 0 1 {name=l63 lab=BANK7}
C {lab_pin.sym} 840 300 0 1 {name=l64 lab=VSS}
C {nfet.sym} 920 300 0 0 {name=N17 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 900 300 0 0 {name=l65 lab=D}
C {lab_pin.sym} 940 270 0 1 {name=l66 lab=FINE}
C {lab_pin.sym} 940 330 0 1 {name=l67 lab=FINE}
C {lab_pin.sym} 940 300 0 1 {name=l68 lab=VSS}
T {units as drawn in cestrel_segment, on the same lines as the slave's} 100 380 0 0 0.2 0.2 {}
