v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 100 0 0 {name=p3 lab=SEL0}
C {ipin.sym} -200 140 0 0 {name=p4 lab=SEL1}
C {ipin.sym} -200 180 0 0 {name=p5 lab=SEL2}
C {ipin.sym} -200 220 0 0 {name=p6 lab=SEL3}
C {ipin.sym} -200 260 0 0 {name=p7 lab=SEL4}
C {ipin.sym} -200 300 0 0 {name=p8 lab=SEL5}
C {ipin.sym} -200 340 0 0 {name=p9 lab=SEL6}
C {ipin.sym} -200 380 0 0 {name=p10 lab=SEL7}
C {ipin.sym} -200 460 0 0 {name=p11 lab=SELB0}
C {ipin.sym} -200 500 0 0 {name=p12 lab=SELB1}
C {ipin.sym} -200 540 0 0 {name=p13 lab=SELB2}
C {ipin.sym} -200 580 0 0 {name=p14 lab=SELB3}
C {ipin.sym} -200 620 0 0 {name=p15 lab=SELB4}
C {ipin.sym} -200 660 0 0 {name=p16 lab=SELB5}
C {ipin.sym} -200 700 0 0 {name=p17 lab=SELB6}
C {ipin.sym} -200 740 0 0 {name=p18 lab=SELB7}
C {ipin.sym} -200 820 0 0 {name=p19 lab=BANK0}
C {ipin.sym} -200 860 0 0 {name=p20 lab=BANK1}
C {ipin.sym} -200 900 0 0 {name=p21 lab=BANK2}
C {ipin.sym} -200 940 0 0 {name=p22 lab=BANK3}
C {ipin.sym} -200 980 0 0 {name=p23 lab=BANK4}
C {ipin.sym} -200 1020 0 0 {name=p24 lab=BANK5}
C {ipin.sym} -200 1060 0 0 {name=p25 lab=BANK6}
C {ipin.sym} -200 1100 0 0 {name=p26 lab=BANK7}
C {ipin.sym} -200 1180 0 0 {name=p27 lab=FINE}
C {iopin.sym} -200 1240 0 0 {name=p28 lab=VDD}
C {iopin.sym} -200 1280 0 0 {name=p29 lab=VSS}
T {delay segment, non-inverting} 0 -240 0 0 0.3 0.3 {}
C {pfet.sym} 0 -50 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 0 50 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
N -20 -50 -20 50 {lab=IN}
N 20 -20 20 20 {lab=A}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 20 0 1 {name=l2 lab=A}
C {lab_pin.sym} 20 -80 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=VSS}
T {4+4 fins: segment input} -40 120 0 0 0.2 0.2 {}
C {pfet.sym} 160 -50 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 160 50 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
N 140 -50 140 50 {lab=A}
N 180 -20 180 20 {lab=B}
C {lab_pin.sym} 140 -50 0 0 {name=l7 lab=A}
C {lab_pin.sym} 180 20 0 1 {name=l8 lab=B}
C {lab_pin.sym} 180 -80 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -50 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 180 80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 180 50 0 1 {name=l12 lab=VSS}
C {pfet.sym} 320 -50 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 320 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
N 300 -50 300 50 {lab=B}
N 340 -20 340 20 {lab=C}
C {lab_pin.sym} 300 -50 0 0 {name=l13 lab=B}
C {lab_pin.sym} 340 20 0 1 {name=l14 lab=C}
C {lab_pin.sym} 340 -80 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 340 -50 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 340 80 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 340 50 0 1 {name=l18 lab=VSS}
T {4 fins: weakest driver allowed,} 260 120 0 0 0.2 0.2 {}
T {sets the unit step on C} 260 140 0 0 0.2 0.2 {}
C {pfet.sym} 480 -50 0 0 {name=N7 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 480 50 0 0 {name=N8 model=nmos_lvt l=20n nfin=6}
N 460 -50 460 50 {lab=C}
N 500 -20 500 20 {lab=T0}
C {lab_pin.sym} 460 -50 0 0 {name=l19 lab=C}
C {lab_pin.sym} 500 20 0 1 {name=l20 lab=T0}
C {lab_pin.sym} 500 -80 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 -50 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 50 0 1 {name=l24 lab=VSS}
T {6 fins: T0 driven like the other taps} 440 120 0 0 0.2 0.2 {}
T {C falls on the rising edge, where the NMOS units load it most} 300 -160 0 0 0.2 0.2 {}
C {nfet.sym} 120 300 0 0 {name=N9 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 140 270 0 1 {name=l25 lab=BANK0}
C {lab_pin.sym} 100 300 0 0 {name=l26 lab=C}
C {lab_pin.sym} 140 330 0 1 {name=l27 lab=BANK0}
C {lab_pin.sym} 140 300 0 1 {name=l28 lab=VSS}
C {nfet.sym} 220 300 0 0 {name=N10 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 240 270 0 1 {name=l29 lab=BANK1}
C {lab_pin.sym} 200 300 0 0 {name=l30 lab=C}
C {lab_pin.sym} 240 330 0 1 {name=l31 lab=BANK1}
C {lab_pin.sym} 240 300 0 1 {name=l32 lab=VSS}
C {nfet.sym} 320 300 0 0 {name=N11 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 340 270 0 1 {name=l33 lab=BANK2}
C {lab_pin.sym} 300 300 0 0 {name=l34 lab=C}
C {lab_pin.sym} 340 330 0 1 {name=l35 lab=BANK2}
C {lab_pin.sym} 340 300 0 1 {name=l36 lab=VSS}
C {nfet.sym} 420 300 0 0 {name=N12 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 440 270 0 1 {name=l37 lab=BANK3}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=C}
C {lab_pin.sym} 440 330 0 1 {name=l39 lab=BANK3}
C {lab_pin.sym} 440 300 0 1 {name=l40 lab=VSS}
C {nfet.sym} 520 300 0 0 {name=N13 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 540 270 0 1 {name=l41 lab=BANK4}
C {lab_pin.sym} 500 300 0 0 {name=l42 lab=C}
C {lab_pin.sym} 540 330 0 1 {name=l43 lab=BANK4}
C {lab_pin.sym} 540 300 0 1 {name=l44 lab=VSS}
C {nfet.sym} 620 300 0 0 {name=N14 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 640 270 0 1 {name=l45 lab=BANK5}
C {lab_pin.sym} 600 300 0 0 {name=l46 lab=C}
C {lab_pin.sym} 640 330 0 1 {name=l47 lab=BANK5}
C {lab_pin.sym} 640 300 0 1 {name=l48 lab=VSS}
C {nfet.sym} 720 300 0 0 {name=N15 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 740 270 0 1 {name=l49 lab=BANK6}
C {lab_pin.sym} 700 300 0 0 {name=l50 lab=C}
C {lab_pin.sym} 740 330 0 1 {name=l51 lab=BANK6}
C {lab_pin.sym} 740 300 0 1 {name=l52 lab=VSS}
C {nfet.sym} 820 300 0 0 {name=N16 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 840 270 0 1 {name=l53 lab=BANK7}
C {lab_pin.sym} 800 300 0 0 {name=l54 lab=C}
C {lab_pin.sym} 840 330 0 1 {name=l55 lab=BANK7}
C {lab_pin.sym} 840 300 0 1 {name=l56 lab=VSS}
C {nfet.sym} 920 300 0 0 {name=N17 model=nmos_lvt l=128n nfin=4}
C {lab_pin.sym} 940 270 0 1 {name=l57 lab=FINE}
C {lab_pin.sym} 900 300 0 0 {name=l58 lab=C}
C {lab_pin.sym} 940 330 0 1 {name=l59 lab=FINE}
C {lab_pin.sym} 940 300 0 1 {name=l60 lab=VSS}
T {l=128n: long gate keeps the off-state load low} 100 380 0 0 0.2 0.2 {}
T {2.4 ps a unit at ss_hot (line bench)} 100 400 0 0 0.2 0.2 {}
T {all nine alike, so the fine unit equals a bank unit} 100 420 0 0 0.2 0.2 {}
C {pfet.sym} 0 550 0 0 {name=N18 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 0 650 0 0 {name=N19 model=nmos_lvt l=44n nfin=4}
N -20 550 -20 650 {lab=T0}
N 20 580 20 620 {lab=H0}
C {lab_pin.sym} -20 550 0 0 {name=l61 lab=T0}
C {lab_pin.sym} 20 620 0 1 {name=l62 lab=H0}
C {lab_pin.sym} 20 520 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 20 680 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l66 lab=VSS}
C {pfet.sym} 140 550 0 0 {name=N20 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 140 650 0 0 {name=N21 model=nmos_lvt l=20n nfin=6}
N 120 550 120 650 {lab=H0}
N 160 580 160 620 {lab=T1}
C {lab_pin.sym} 120 550 0 0 {name=l67 lab=H0}
C {lab_pin.sym} 160 620 0 1 {name=l68 lab=T1}
C {lab_pin.sym} 160 520 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 160 550 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 160 680 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 160 650 0 1 {name=l72 lab=VSS}
C {pfet.sym} 280 550 0 0 {name=N22 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 280 650 0 0 {name=N23 model=nmos_lvt l=44n nfin=4}
N 260 550 260 650 {lab=T1}
N 300 580 300 620 {lab=H1}
C {lab_pin.sym} 260 550 0 0 {name=l73 lab=T1}
C {lab_pin.sym} 300 620 0 1 {name=l74 lab=H1}
C {lab_pin.sym} 300 520 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 300 550 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 300 680 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 300 650 0 1 {name=l78 lab=VSS}
C {pfet.sym} 420 550 0 0 {name=N24 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 420 650 0 0 {name=N25 model=nmos_lvt l=20n nfin=6}
N 400 550 400 650 {lab=H1}
N 440 580 440 620 {lab=T2}
C {lab_pin.sym} 400 550 0 0 {name=l79 lab=H1}
C {lab_pin.sym} 440 620 0 1 {name=l80 lab=T2}
C {lab_pin.sym} 440 520 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 440 550 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 440 680 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 440 650 0 1 {name=l84 lab=VSS}
C {pfet.sym} 560 550 0 0 {name=N26 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 560 650 0 0 {name=N27 model=nmos_lvt l=44n nfin=4}
N 540 550 540 650 {lab=T2}
N 580 580 580 620 {lab=H2}
C {lab_pin.sym} 540 550 0 0 {name=l85 lab=T2}
C {lab_pin.sym} 580 620 0 1 {name=l86 lab=H2}
C {lab_pin.sym} 580 520 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 580 550 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 580 680 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 580 650 0 1 {name=l90 lab=VSS}
C {pfet.sym} 700 550 0 0 {name=N28 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 700 650 0 0 {name=N29 model=nmos_lvt l=20n nfin=6}
N 680 550 680 650 {lab=H2}
N 720 580 720 620 {lab=T3}
C {lab_pin.sym} 680 550 0 0 {name=l91 lab=H2}
C {lab_pin.sym} 720 620 0 1 {name=l92 lab=T3}
C {lab_pin.sym} 720 520 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 720 550 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 720 680 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 720 650 0 1 {name=l96 lab=VSS}
C {pfet.sym} 840 550 0 0 {name=N30 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 840 650 0 0 {name=N31 model=nmos_lvt l=44n nfin=4}
N 820 550 820 650 {lab=T3}
N 860 580 860 620 {lab=H3}
C {lab_pin.sym} 820 550 0 0 {name=l97 lab=T3}
C {lab_pin.sym} 860 620 0 1 {name=l98 lab=H3}
C {lab_pin.sym} 860 520 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 860 550 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 860 680 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 860 650 0 1 {name=l102 lab=VSS}
C {pfet.sym} 980 550 0 0 {name=N32 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 980 650 0 0 {name=N33 model=nmos_lvt l=20n nfin=6}
N 960 550 960 650 {lab=H3}
N 1000 580 1000 620 {lab=T4}
C {lab_pin.sym} 960 550 0 0 {name=l103 lab=H3}
C {lab_pin.sym} 1000 620 0 1 {name=l104 lab=T4}
C {lab_pin.sym} 1000 520 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1000 550 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1000 680 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1000 650 0 1 {name=l108 lab=VSS}
C {pfet.sym} 1120 550 0 0 {name=N34 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 1120 650 0 0 {name=N35 model=nmos_lvt l=44n nfin=4}
N 1100 550 1100 650 {lab=T4}
N 1140 580 1140 620 {lab=H4}
C {lab_pin.sym} 1100 550 0 0 {name=l109 lab=T4}
C {lab_pin.sym} 1140 620 0 1 {name=l110 lab=H4}
C {lab_pin.sym} 1140 520 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1140 550 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1140 680 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1140 650 0 1 {name=l114 lab=VSS}
C {pfet.sym} 1260 550 0 0 {name=N36 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 1260 650 0 0 {name=N37 model=nmos_lvt l=20n nfin=6}
N 1240 550 1240 650 {lab=H4}
N 1280 580 1280 620 {lab=T5}
C {lab_pin.sym} 1240 550 0 0 {name=l115 lab=H4}
C {lab_pin.sym} 1280 620 0 1 {name=l116 lab=T5}
C {lab_pin.sym} 1280 520 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1280 550 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1280 680 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1280 650 0 1 {name=l120 lab=VSS}
C {pfet.sym} 1400 550 0 0 {name=N38 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 1400 650 0 0 {name=N39 model=nmos_lvt l=44n nfin=4}
N 1380 550 1380 650 {lab=T5}
N 1420 580 1420 620 {lab=H5}
C {lab_pin.sym} 1380 550 0 0 {name=l121 lab=T5}
C {lab_pin.sym} 1420 620 0 1 {name=l122 lab=H5}
C {lab_pin.sym} 1420 520 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1420 550 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1420 680 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1420 650 0 1 {name=l126 lab=VSS}
C {pfet.sym} 1540 550 0 0 {name=N40 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 1540 650 0 0 {name=N41 model=nmos_lvt l=20n nfin=6}
N 1520 550 1520 650 {lab=H5}
N 1560 580 1560 620 {lab=T6}
C {lab_pin.sym} 1520 550 0 0 {name=l127 lab=H5}
C {lab_pin.sym} 1560 620 0 1 {name=l128 lab=T6}
C {lab_pin.sym} 1560 520 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1560 550 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1560 680 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1560 650 0 1 {name=l132 lab=VSS}
C {pfet.sym} 1680 550 0 0 {name=N42 model=pmos_lvt l=44n nfin=4}
C {nfet.sym} 1680 650 0 0 {name=N43 model=nmos_lvt l=44n nfin=4}
N 1660 550 1660 650 {lab=T6}
N 1700 580 1700 620 {lab=H6}
C {lab_pin.sym} 1660 550 0 0 {name=l133 lab=T6}
C {lab_pin.sym} 1700 620 0 1 {name=l134 lab=H6}
C {lab_pin.sym} 1700 520 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1700 550 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1700 680 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1700 650 0 1 {name=l138 lab=VSS}
C {pfet.sym} 1820 550 0 0 {name=N44 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 1820 650 0 0 {name=N45 model=nmos_lvt l=20n nfin=6}
N 1800 550 1800 650 {lab=H6}
N 1840 580 1840 620 {lab=T7}
C {lab_pin.sym} 1800 550 0 0 {name=l139 lab=H6}
C {lab_pin.sym} 1840 620 0 1 {name=l140 lab=T7}
C {lab_pin.sym} 1840 520 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1840 550 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1840 680 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1840 650 0 1 {name=l144 lab=VSS}
C {pfet.sym} 2000 550 0 0 {name=N46 model=pmos_lvt l=44n nfin=4}
C {lab_pin.sym} 2020 520 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1980 550 0 0 {name=l146 lab=T7}
C {lab_pin.sym} 2020 580 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2020 550 0 1 {name=l148 lab=VDD}
C {nfet.sym} 2000 650 0 0 {name=N47 model=nmos_lvt l=44n nfin=4}
C {lab_pin.sym} 2020 620 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1980 650 0 0 {name=l150 lab=T7}
C {lab_pin.sym} 2020 680 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 650 0 1 {name=l152 lab=VSS}
T {l=44n sets the coarse step, 13.7 ps at ss_hot (line bench)} 0 720 0 0 0.2 0.2 {}
T {6 fins: every tap driven alike} 140 740 0 0 0.2 0.2 {}
T {dummy gate: T7 loaded like the other taps} 1960 720 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=N48 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 870 0 1 {name=l153 lab=T0}
C {lab_pin.sym} -20 900 0 0 {name=l154 lab=SEL0}
C {lab_pin.sym} 20 930 0 1 {name=l155 lab=M}
C {lab_pin.sym} 20 900 0 1 {name=l156 lab=VSS}
C {pfet.sym} 0 1000 0 0 {name=N49 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 1 {name=l157 lab=M}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=SELB0}
C {lab_pin.sym} 20 1030 0 1 {name=l159 lab=T0}
C {lab_pin.sym} 20 1000 0 1 {name=l160 lab=VDD}
C {nfet.sym} 200 900 0 0 {name=N50 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 870 0 1 {name=l161 lab=T1}
C {lab_pin.sym} 180 900 0 0 {name=l162 lab=SEL1}
C {lab_pin.sym} 220 930 0 1 {name=l163 lab=M}
C {lab_pin.sym} 220 900 0 1 {name=l164 lab=VSS}
C {pfet.sym} 200 1000 0 0 {name=N51 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 970 0 1 {name=l165 lab=M}
C {lab_pin.sym} 180 1000 0 0 {name=l166 lab=SELB1}
C {lab_pin.sym} 220 1030 0 1 {name=l167 lab=T1}
C {lab_pin.sym} 220 1000 0 1 {name=l168 lab=VDD}
C {nfet.sym} 400 900 0 0 {name=N52 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 870 0 1 {name=l169 lab=T2}
C {lab_pin.sym} 380 900 0 0 {name=l170 lab=SEL2}
C {lab_pin.sym} 420 930 0 1 {name=l171 lab=M}
C {lab_pin.sym} 420 900 0 1 {name=l172 lab=VSS}
C {pfet.sym} 400 1000 0 0 {name=N53 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 970 0 1 {name=l173 lab=M}
C {lab_pin.sym} 380 1000 0 0 {name=l174 lab=SELB2}
C {lab_pin.sym} 420 1030 0 1 {name=l175 lab=T2}
C {lab_pin.sym} 420 1000 0 1 {name=l176 lab=VDD}
C {nfet.sym} 600 900 0 0 {name=N54 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 870 0 1 {name=l177 lab=T3}
C {lab_pin.sym} 580 900 0 0 {name=l178 lab=SEL3}
C {lab_pin.sym} 620 930 0 1 {name=l179 lab=M}
C {lab_pin.sym} 620 900 0 1 {name=l180 lab=VSS}
C {pfet.sym} 600 1000 0 0 {name=N55 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 970 0 1 {name=l181 lab=M}
C {lab_pin.sym} 580 1000 0 0 {name=l182 lab=SELB3}
C {lab_pin.sym} 620 1030 0 1 {name=l183 lab=T3}
C {lab_pin.sym} 620 1000 0 1 {name=l184 lab=VDD}
C {nfet.sym} 800 900 0 0 {name=N56 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 870 0 1 {name=l185 lab=T4}
C {lab_pin.sym} 780 900 0 0 {name=l186 lab=SEL4}
C {lab_pin.sym} 820 930 0 1 {name=l187 lab=M}
C {lab_pin.sym} 820 900 0 1 {name=l188 lab=VSS}
C {pfet.sym} 800 1000 0 0 {name=N57 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 970 0 1 {name=l189 lab=M}
C {lab_pin.sym} 780 1000 0 0 {name=l190 lab=SELB4}
C {lab_pin.sym} 820 1030 0 1 {name=l191 lab=T4}
C {lab_pin.sym} 820 1000 0 1 {name=l192 lab=VDD}
C {nfet.sym} 1000 900 0 0 {name=N58 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 870 0 1 {name=l193 lab=T5}
C {lab_pin.sym} 980 900 0 0 {name=l194 lab=SEL5}
C {lab_pin.sym} 1020 930 0 1 {name=l195 lab=M}
C {lab_pin.sym} 1020 900 0 1 {name=l196 lab=VSS}
C {pfet.sym} 1000 1000 0 0 {name=N59 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 970 0 1 {name=l197 lab=M}
C {lab_pin.sym} 980 1000 0 0 {name=l198 lab=SELB5}
C {lab_pin.sym} 1020 1030 0 1 {name=l199 lab=T5}
C {lab_pin.sym} 1020 1000 0 1 {name=l200 lab=VDD}
C {nfet.sym} 1200 900 0 0 {name=N60 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 870 0 1 {name=l201 lab=T6}
C {lab_pin.sym} 1180 900 0 0 {name=l202 lab=SEL6}
C {lab_pin.sym} 1220 930 0 1 {name=l203 lab=M}
C {lab_pin.sym} 1220 900 0 1 {name=l204 lab=VSS}
C {pfet.sym} 1200 1000 0 0 {name=N61 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 970 0 1 {name=l205 lab=M}
C {lab_pin.sym} 1180 1000 0 0 {name=l206 lab=SELB6}
C {lab_pin.sym} 1220 1030 0 1 {name=l207 lab=T6}
C {lab_pin.sym} 1220 1000 0 1 {name=l208 lab=VDD}
C {nfet.sym} 1400 900 0 0 {name=N62 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 870 0 1 {name=l209 lab=T7}
C {lab_pin.sym} 1380 900 0 0 {name=l210 lab=SEL7}
C {lab_pin.sym} 1420 930 0 1 {name=l211 lab=M}
C {lab_pin.sym} 1420 900 0 1 {name=l212 lab=VSS}
C {pfet.sym} 1400 1000 0 0 {name=N63 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 970 0 1 {name=l213 lab=M}
C {lab_pin.sym} 1380 1000 0 0 {name=l214 lab=SELB7}
C {lab_pin.sym} 1420 1030 0 1 {name=l215 lab=T7}
C {lab_pin.sym} 1420 1000 0 1 {name=l216 lab=VDD}
T {4 fins: in the delay path} 0 1080 0 0 0.2 0.2 {}
C {pfet.sym} 160 1250 0 0 {name=N64 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 160 1350 0 0 {name=N65 model=nmos_lvt l=20n nfin=4}
N 140 1250 140 1350 {lab=M}
N 180 1280 180 1320 {lab=MID}
C {lab_pin.sym} 140 1250 0 0 {name=l217 lab=M}
C {lab_pin.sym} 180 1320 0 1 {name=l218 lab=MID}
C {lab_pin.sym} 180 1220 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 180 1250 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 180 1380 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 180 1350 0 1 {name=l222 lab=VSS}
C {pfet.sym} 320 1250 0 0 {name=N66 model=pmos_lvt l=20n nfin=6}
C {nfet.sym} 320 1350 0 0 {name=N67 model=nmos_lvt l=20n nfin=6}
N 300 1250 300 1350 {lab=MID}
N 340 1280 340 1320 {lab=OUT}
C {lab_pin.sym} 300 1250 0 0 {name=l223 lab=MID}
C {lab_pin.sym} 340 1320 0 1 {name=l224 lab=OUT}
C {lab_pin.sym} 340 1220 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 340 1250 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 340 1380 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 340 1350 0 1 {name=l228 lab=VSS}
T {output stage, a copy of cestrel_fanout} 120 1420 0 0 0.2 0.2 {}
