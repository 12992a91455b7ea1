v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=D0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=D1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=D2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=D3}
C {ipin.sym} -300 160 0 0 {name=p5 lab=FVF}
C {opin.sym} -300 220 0 0 {name=p6 lab=FINE}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p8 lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 value="\{4470*res_scale\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=V1}
C {res.sym} 0 100 0 0 {name=R2 value="\{830*res_scale\}" m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=V1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=V2}
C {res.sym} 0 200 0 0 {name=R3 value="\{650*res_scale\}" m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=V2}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=V3}
C {res.sym} 0 300 0 0 {name=R4 value="\{580*res_scale\}" m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=V3}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=V4}
C {res.sym} 0 400 0 0 {name=R5 value="\{530*res_scale\}" m=1}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=V4}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=V5}
C {res.sym} 0 500 0 0 {name=R6 value="\{490*res_scale\}" m=1}
C {lab_pin.sym} 0 470 0 1 {name=l11 lab=V5}
C {lab_pin.sym} 0 530 0 1 {name=l12 lab=V6}
C {res.sym} 0 600 0 0 {name=R7 value="\{480*res_scale\}" m=1}
C {lab_pin.sym} 0 570 0 1 {name=l13 lab=V6}
C {lab_pin.sym} 0 630 0 1 {name=l14 lab=V7}
C {res.sym} 0 700 0 0 {name=R8 value="\{470*res_scale\}" m=1}
C {lab_pin.sym} 0 670 0 1 {name=l15 lab=V7}
C {lab_pin.sym} 0 730 0 1 {name=l16 lab=V8}
C {res.sym} 0 800 0 0 {name=R9 value="\{440*res_scale\}" m=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=V8}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=V9}
C {res.sym} 0 900 0 0 {name=R10 value="\{440*res_scale\}" m=1}
C {lab_pin.sym} 0 870 0 1 {name=l19 lab=V9}
C {lab_pin.sym} 0 930 0 1 {name=l20 lab=V10}
C {res.sym} 0 1000 0 0 {name=R11 value="\{440*res_scale\}" m=1}
C {lab_pin.sym} 0 970 0 1 {name=l21 lab=V10}
C {lab_pin.sym} 0 1030 0 1 {name=l22 lab=V11}
C {res.sym} 0 1100 0 0 {name=R12 value="\{430*res_scale\}" m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l23 lab=V11}
C {lab_pin.sym} 0 1130 0 1 {name=l24 lab=V12}
C {res.sym} 0 1200 0 0 {name=R13 value="\{430*res_scale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l25 lab=V12}
C {lab_pin.sym} 0 1230 0 1 {name=l26 lab=V13}
C {res.sym} 0 1300 0 0 {name=R14 value="\{440*res_scale\}" m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l27 lab=V13}
C {lab_pin.sym} 0 1330 0 1 {name=l28 lab=V14}
C {res.sym} 0 1400 0 0 {name=R15 value="\{450*res_scale\}" m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l29 lab=V14}
C {lab_pin.sym} 0 1430 0 1 {name=l30 lab=V15}
C {res.sym} 0 1500 0 0 {name=R16 value="\{440*res_scale\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l31 lab=V15}
C {lab_pin.sym} 0 1530 0 1 {name=l32 lab=VSS}
T {string evened for equal delay steps at ss_hot} -40 -160 0 0 0.2 0.2 {}
T {R1 spans the dead band above the unit threshold} -40 -140 0 0 0.2 0.2 {}
T {12 kohm in all, 41 uW at tt (dac bench)} -40 -120 0 0 0.2 0.2 {}
C {pfet.sym} 300 -350 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 300 -250 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
N 280 -350 280 -250 {lab=D0}
N 320 -320 320 -280 {lab=D0B}
C {lab_pin.sym} 280 -350 0 0 {name=l33 lab=D0}
C {lab_pin.sym} 320 -280 0 1 {name=l34 lab=D0B}
C {lab_pin.sym} 320 -380 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 320 -350 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 320 -220 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l38 lab=VSS}
C {pfet.sym} 460 -350 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 460 -250 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
N 440 -350 440 -250 {lab=D1}
N 480 -320 480 -280 {lab=D1B}
C {lab_pin.sym} 440 -350 0 0 {name=l39 lab=D1}
C {lab_pin.sym} 480 -280 0 1 {name=l40 lab=D1B}
C {lab_pin.sym} 480 -380 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 480 -350 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 480 -220 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 480 -250 0 1 {name=l44 lab=VSS}
C {pfet.sym} 620 -350 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 620 -250 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
N 600 -350 600 -250 {lab=D2}
N 640 -320 640 -280 {lab=D2B}
C {lab_pin.sym} 600 -350 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 640 -280 0 1 {name=l46 lab=D2B}
C {lab_pin.sym} 640 -380 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 640 -350 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 640 -220 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 640 -250 0 1 {name=l50 lab=VSS}
C {pfet.sym} 780 -350 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 780 -250 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
N 760 -350 760 -250 {lab=D3}
N 800 -320 800 -280 {lab=D3B}
C {lab_pin.sym} 760 -350 0 0 {name=l51 lab=D3}
C {lab_pin.sym} 800 -280 0 1 {name=l52 lab=D3B}
C {lab_pin.sym} 800 -380 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 800 -350 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 800 -220 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 800 -250 0 1 {name=l56 lab=VSS}
C {pfet.sym} 940 -350 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 940 -250 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
N 920 -350 920 -250 {lab=FVF}
N 960 -320 960 -280 {lab=FVFB}
C {lab_pin.sym} 920 -350 0 0 {name=l57 lab=FVF}
C {lab_pin.sym} 960 -280 0 1 {name=l58 lab=FVFB}
C {lab_pin.sym} 960 -380 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 960 -350 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 960 -220 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 960 -250 0 1 {name=l62 lab=VSS}
T {4 fins: each drives 16 tree gates} 260 -440 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N11 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l64 lab=D0B}
C {lab_pin.sym} 420 30 0 1 {name=l65 lab=L1_0}
C {lab_pin.sym} 420 0 0 1 {name=l66 lab=VSS}
C {pfet.sym} 400 100 0 0 {name=N12 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 70 0 1 {name=l67 lab=L1_0}
C {lab_pin.sym} 380 100 0 0 {name=l68 lab=D0}
C {lab_pin.sym} 420 130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l70 lab=VDD}
C {nfet.sym} 520 0 0 0 {name=N13 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 -30 0 1 {name=l71 lab=V1}
C {lab_pin.sym} 500 0 0 0 {name=l72 lab=D0}
C {lab_pin.sym} 540 30 0 1 {name=l73 lab=L1_0}
C {lab_pin.sym} 540 0 0 1 {name=l74 lab=VSS}
C {pfet.sym} 520 100 0 0 {name=N14 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 70 0 1 {name=l75 lab=L1_0}
C {lab_pin.sym} 500 100 0 0 {name=l76 lab=D0B}
C {lab_pin.sym} 540 130 0 1 {name=l77 lab=V1}
C {lab_pin.sym} 540 100 0 1 {name=l78 lab=VDD}
C {nfet.sym} 400 200 0 0 {name=N15 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 170 0 1 {name=l79 lab=V3}
C {lab_pin.sym} 380 200 0 0 {name=l80 lab=D0B}
C {lab_pin.sym} 420 230 0 1 {name=l81 lab=L1_1}
C {lab_pin.sym} 420 200 0 1 {name=l82 lab=VSS}
C {pfet.sym} 400 300 0 0 {name=N16 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 270 0 1 {name=l83 lab=L1_1}
C {lab_pin.sym} 380 300 0 0 {name=l84 lab=D0}
C {lab_pin.sym} 420 330 0 1 {name=l85 lab=V3}
C {lab_pin.sym} 420 300 0 1 {name=l86 lab=VDD}
C {nfet.sym} 520 200 0 0 {name=N17 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 170 0 1 {name=l87 lab=V2}
C {lab_pin.sym} 500 200 0 0 {name=l88 lab=D0}
C {lab_pin.sym} 540 230 0 1 {name=l89 lab=L1_1}
C {lab_pin.sym} 540 200 0 1 {name=l90 lab=VSS}
C {pfet.sym} 520 300 0 0 {name=N18 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 270 0 1 {name=l91 lab=L1_1}
C {lab_pin.sym} 500 300 0 0 {name=l92 lab=D0B}
C {lab_pin.sym} 540 330 0 1 {name=l93 lab=V2}
C {lab_pin.sym} 540 300 0 1 {name=l94 lab=VDD}
C {nfet.sym} 400 400 0 0 {name=N19 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 370 0 1 {name=l95 lab=V7}
C {lab_pin.sym} 380 400 0 0 {name=l96 lab=D0B}
C {lab_pin.sym} 420 430 0 1 {name=l97 lab=L1_2}
C {lab_pin.sym} 420 400 0 1 {name=l98 lab=VSS}
C {pfet.sym} 400 500 0 0 {name=N20 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 470 0 1 {name=l99 lab=L1_2}
C {lab_pin.sym} 380 500 0 0 {name=l100 lab=D0}
C {lab_pin.sym} 420 530 0 1 {name=l101 lab=V7}
C {lab_pin.sym} 420 500 0 1 {name=l102 lab=VDD}
C {nfet.sym} 520 400 0 0 {name=N21 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 370 0 1 {name=l103 lab=V6}
C {lab_pin.sym} 500 400 0 0 {name=l104 lab=D0}
C {lab_pin.sym} 540 430 0 1 {name=l105 lab=L1_2}
C {lab_pin.sym} 540 400 0 1 {name=l106 lab=VSS}
C {pfet.sym} 520 500 0 0 {name=N22 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 470 0 1 {name=l107 lab=L1_2}
C {lab_pin.sym} 500 500 0 0 {name=l108 lab=D0B}
C {lab_pin.sym} 540 530 0 1 {name=l109 lab=V6}
C {lab_pin.sym} 540 500 0 1 {name=l110 lab=VDD}
C {nfet.sym} 400 600 0 0 {name=N23 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 570 0 1 {name=l111 lab=V4}
C {lab_pin.sym} 380 600 0 0 {name=l112 lab=D0B}
C {lab_pin.sym} 420 630 0 1 {name=l113 lab=L1_3}
C {lab_pin.sym} 420 600 0 1 {name=l114 lab=VSS}
C {pfet.sym} 400 700 0 0 {name=N24 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 670 0 1 {name=l115 lab=L1_3}
C {lab_pin.sym} 380 700 0 0 {name=l116 lab=D0}
C {lab_pin.sym} 420 730 0 1 {name=l117 lab=V4}
C {lab_pin.sym} 420 700 0 1 {name=l118 lab=VDD}
C {nfet.sym} 520 600 0 0 {name=N25 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 570 0 1 {name=l119 lab=V5}
C {lab_pin.sym} 500 600 0 0 {name=l120 lab=D0}
C {lab_pin.sym} 540 630 0 1 {name=l121 lab=L1_3}
C {lab_pin.sym} 540 600 0 1 {name=l122 lab=VSS}
C {pfet.sym} 520 700 0 0 {name=N26 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 670 0 1 {name=l123 lab=L1_3}
C {lab_pin.sym} 500 700 0 0 {name=l124 lab=D0B}
C {lab_pin.sym} 540 730 0 1 {name=l125 lab=V5}
C {lab_pin.sym} 540 700 0 1 {name=l126 lab=VDD}
C {nfet.sym} 400 800 0 0 {name=N27 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 770 0 1 {name=l127 lab=V15}
C {lab_pin.sym} 380 800 0 0 {name=l128 lab=D0B}
C {lab_pin.sym} 420 830 0 1 {name=l129 lab=L1_4}
C {lab_pin.sym} 420 800 0 1 {name=l130 lab=VSS}
C {pfet.sym} 400 900 0 0 {name=N28 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 870 0 1 {name=l131 lab=L1_4}
C {lab_pin.sym} 380 900 0 0 {name=l132 lab=D0}
C {lab_pin.sym} 420 930 0 1 {name=l133 lab=V15}
C {lab_pin.sym} 420 900 0 1 {name=l134 lab=VDD}
C {nfet.sym} 520 800 0 0 {name=N29 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 770 0 1 {name=l135 lab=V14}
C {lab_pin.sym} 500 800 0 0 {name=l136 lab=D0}
C {lab_pin.sym} 540 830 0 1 {name=l137 lab=L1_4}
C {lab_pin.sym} 540 800 0 1 {name=l138 lab=VSS}
C {pfet.sym} 520 900 0 0 {name=N30 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 870 0 1 {name=l139 lab=L1_4}
C {lab_pin.sym} 500 900 0 0 {name=l140 lab=D0B}
C {lab_pin.sym} 540 930 0 1 {name=l141 lab=V14}
C {lab_pin.sym} 540 900 0 1 {name=l142 lab=VDD}
C {nfet.sym} 400 1000 0 0 {name=N31 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 970 0 1 {name=l143 lab=V12}
C {lab_pin.sym} 380 1000 0 0 {name=l144 lab=D0B}
C {lab_pin.sym} 420 1030 0 1 {name=l145 lab=L1_5}
C {lab_pin.sym} 420 1000 0 1 {name=l146 lab=VSS}
C {pfet.sym} 400 1100 0 0 {name=N32 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 1070 0 1 {name=l147 lab=L1_5}
C {lab_pin.sym} 380 1100 0 0 {name=l148 lab=D0}
C {lab_pin.sym} 420 1130 0 1 {name=l149 lab=V12}
C {lab_pin.sym} 420 1100 0 1 {name=l150 lab=VDD}
C {nfet.sym} 520 1000 0 0 {name=N33 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 970 0 1 {name=l151 lab=V13}
C {lab_pin.sym} 500 1000 0 0 {name=l152 lab=D0}
C {lab_pin.sym} 540 1030 0 1 {name=l153 lab=L1_5}
C {lab_pin.sym} 540 1000 0 1 {name=l154 lab=VSS}
C {pfet.sym} 520 1100 0 0 {name=N34 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 1070 0 1 {name=l155 lab=L1_5}
C {lab_pin.sym} 500 1100 0 0 {name=l156 lab=D0B}
C {lab_pin.sym} 540 1130 0 1 {name=l157 lab=V13}
C {lab_pin.sym} 540 1100 0 1 {name=l158 lab=VDD}
C {nfet.sym} 400 1200 0 0 {name=N35 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 1170 0 1 {name=l159 lab=V8}
C {lab_pin.sym} 380 1200 0 0 {name=l160 lab=D0B}
C {lab_pin.sym} 420 1230 0 1 {name=l161 lab=L1_6}
C {lab_pin.sym} 420 1200 0 1 {name=l162 lab=VSS}
C {pfet.sym} 400 1300 0 0 {name=N36 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 1270 0 1 {name=l163 lab=L1_6}
C {lab_pin.sym} 380 1300 0 0 {name=l164 lab=D0}
C {lab_pin.sym} 420 1330 0 1 {name=l165 lab=V8}
C {lab_pin.sym} 420 1300 0 1 {name=l166 lab=VDD}
C {nfet.sym} 520 1200 0 0 {name=N37 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 1170 0 1 {name=l167 lab=V9}
C {lab_pin.sym} 500 1200 0 0 {name=l168 lab=D0}
C {lab_pin.sym} 540 1230 0 1 {name=l169 lab=L1_6}
C {lab_pin.sym} 540 1200 0 1 {name=l170 lab=VSS}
C {pfet.sym} 520 1300 0 0 {name=N38 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 1270 0 1 {name=l171 lab=L1_6}
C {lab_pin.sym} 500 1300 0 0 {name=l172 lab=D0B}
C {lab_pin.sym} 540 1330 0 1 {name=l173 lab=V9}
C {lab_pin.sym} 540 1300 0 1 {name=l174 lab=VDD}
C {nfet.sym} 400 1400 0 0 {name=N39 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 1370 0 1 {name=l175 lab=V11}
C {lab_pin.sym} 380 1400 0 0 {name=l176 lab=D0B}
C {lab_pin.sym} 420 1430 0 1 {name=l177 lab=L1_7}
C {lab_pin.sym} 420 1400 0 1 {name=l178 lab=VSS}
C {pfet.sym} 400 1500 0 0 {name=N40 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 1470 0 1 {name=l179 lab=L1_7}
C {lab_pin.sym} 380 1500 0 0 {name=l180 lab=D0}
C {lab_pin.sym} 420 1530 0 1 {name=l181 lab=V11}
C {lab_pin.sym} 420 1500 0 1 {name=l182 lab=VDD}
C {nfet.sym} 520 1400 0 0 {name=N41 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 1370 0 1 {name=l183 lab=V10}
C {lab_pin.sym} 500 1400 0 0 {name=l184 lab=D0}
C {lab_pin.sym} 540 1430 0 1 {name=l185 lab=L1_7}
C {lab_pin.sym} 540 1400 0 1 {name=l186 lab=VSS}
C {pfet.sym} 520 1500 0 0 {name=N42 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 540 1470 0 1 {name=l187 lab=L1_7}
C {lab_pin.sym} 500 1500 0 0 {name=l188 lab=D0B}
C {lab_pin.sym} 540 1530 0 1 {name=l189 lab=V10}
C {lab_pin.sym} 540 1500 0 1 {name=l190 lab=VDD}
C {nfet.sym} 700 0 0 0 {name=N43 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 -30 0 1 {name=l191 lab=L1_0}
C {lab_pin.sym} 680 0 0 0 {name=l192 lab=D1B}
C {lab_pin.sym} 720 30 0 1 {name=l193 lab=L2_0}
C {lab_pin.sym} 720 0 0 1 {name=l194 lab=VSS}
C {pfet.sym} 700 100 0 0 {name=N44 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 70 0 1 {name=l195 lab=L2_0}
C {lab_pin.sym} 680 100 0 0 {name=l196 lab=D1}
C {lab_pin.sym} 720 130 0 1 {name=l197 lab=L1_0}
C {lab_pin.sym} 720 100 0 1 {name=l198 lab=VDD}
C {nfet.sym} 820 0 0 0 {name=N45 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 -30 0 1 {name=l199 lab=L1_1}
C {lab_pin.sym} 800 0 0 0 {name=l200 lab=D1}
C {lab_pin.sym} 840 30 0 1 {name=l201 lab=L2_0}
C {lab_pin.sym} 840 0 0 1 {name=l202 lab=VSS}
C {pfet.sym} 820 100 0 0 {name=N46 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 70 0 1 {name=l203 lab=L2_0}
C {lab_pin.sym} 800 100 0 0 {name=l204 lab=D1B}
C {lab_pin.sym} 840 130 0 1 {name=l205 lab=L1_1}
C {lab_pin.sym} 840 100 0 1 {name=l206 lab=VDD}
C {nfet.sym} 700 200 0 0 {name=N47 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 170 0 1 {name=l207 lab=L1_2}
C {lab_pin.sym} 680 200 0 0 {name=l208 lab=D1B}
C {lab_pin.sym} 720 230 0 1 {name=l209 lab=L2_1}
C {lab_pin.sym} 720 200 0 1 {name=l210 lab=VSS}
C {pfet.sym} 700 300 0 0 {name=N48 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 270 0 1 {name=l211 lab=L2_1}
C {lab_pin.sym} 680 300 0 0 {name=l212 lab=D1}
C {lab_pin.sym} 720 330 0 1 {name=l213 lab=L1_2}
C {lab_pin.sym} 720 300 0 1 {name=l214 lab=VDD}
C {nfet.sym} 820 200 0 0 {name=N49 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 170 0 1 {name=l215 lab=L1_3}
C {lab_pin.sym} 800 200 0 0 {name=l216 lab=D1}
C {lab_pin.sym} 840 230 0 1 {name=l217 lab=L2_1}
C {lab_pin.sym} 840 200 0 1 {name=l218 lab=VSS}
C {pfet.sym} 820 300 0 0 {name=N50 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 270 0 1 {name=l219 lab=L2_1}
C {lab_pin.sym} 800 300 0 0 {name=l220 lab=D1B}
C {lab_pin.sym} 840 330 0 1 {name=l221 lab=L1_3}
C {lab_pin.sym} 840 300 0 1 {name=l222 lab=VDD}
C {nfet.sym} 700 400 0 0 {name=N51 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 370 0 1 {name=l223 lab=L1_4}
C {lab_pin.sym} 680 400 0 0 {name=l224 lab=D1B}
C {lab_pin.sym} 720 430 0 1 {name=l225 lab=L2_2}
C {lab_pin.sym} 720 400 0 1 {name=l226 lab=VSS}
C {pfet.sym} 700 500 0 0 {name=N52 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 470 0 1 {name=l227 lab=L2_2}
C {lab_pin.sym} 680 500 0 0 {name=l228 lab=D1}
C {lab_pin.sym} 720 530 0 1 {name=l229 lab=L1_4}
C {lab_pin.sym} 720 500 0 1 {name=l230 lab=VDD}
C {nfet.sym} 820 400 0 0 {name=N53 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 370 0 1 {name=l231 lab=L1_5}
C {lab_pin.sym} 800 400 0 0 {name=l232 lab=D1}
C {lab_pin.sym} 840 430 0 1 {name=l233 lab=L2_2}
C {lab_pin.sym} 840 400 0 1 {name=l234 lab=VSS}
C {pfet.sym} 820 500 0 0 {name=N54 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 470 0 1 {name=l235 lab=L2_2}
C {lab_pin.sym} 800 500 0 0 {name=l236 lab=D1B}
C {lab_pin.sym} 840 530 0 1 {name=l237 lab=L1_5}
C {lab_pin.sym} 840 500 0 1 {name=l238 lab=VDD}
C {nfet.sym} 700 600 0 0 {name=N55 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 570 0 1 {name=l239 lab=L1_6}
C {lab_pin.sym} 680 600 0 0 {name=l240 lab=D1B}
C {lab_pin.sym} 720 630 0 1 {name=l241 lab=L2_3}
C {lab_pin.sym} 720 600 0 1 {name=l242 lab=VSS}
C {pfet.sym} 700 700 0 0 {name=N56 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 670 0 1 {name=l243 lab=L2_3}
C {lab_pin.sym} 680 700 0 0 {name=l244 lab=D1}
C {lab_pin.sym} 720 730 0 1 {name=l245 lab=L1_6}
C {lab_pin.sym} 720 700 0 1 {name=l246 lab=VDD}
C {nfet.sym} 820 600 0 0 {name=N57 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 570 0 1 {name=l247 lab=L1_7}
C {lab_pin.sym} 800 600 0 0 {name=l248 lab=D1}
C {lab_pin.sym} 840 630 0 1 {name=l249 lab=L2_3}
C {lab_pin.sym} 840 600 0 1 {name=l250 lab=VSS}
C {pfet.sym} 820 700 0 0 {name=N58 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 840 670 0 1 {name=l251 lab=L2_3}
C {lab_pin.sym} 800 700 0 0 {name=l252 lab=D1B}
C {lab_pin.sym} 840 730 0 1 {name=l253 lab=L1_7}
C {lab_pin.sym} 840 700 0 1 {name=l254 lab=VDD}
C {nfet.sym} 1000 0 0 0 {name=N59 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 -30 0 1 {name=l255 lab=L2_0}
C {lab_pin.sym} 980 0 0 0 {name=l256 lab=D2B}
C {lab_pin.sym} 1020 30 0 1 {name=l257 lab=L3_0}
C {lab_pin.sym} 1020 0 0 1 {name=l258 lab=VSS}
C {pfet.sym} 1000 100 0 0 {name=N60 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 70 0 1 {name=l259 lab=L3_0}
C {lab_pin.sym} 980 100 0 0 {name=l260 lab=D2}
C {lab_pin.sym} 1020 130 0 1 {name=l261 lab=L2_0}
C {lab_pin.sym} 1020 100 0 1 {name=l262 lab=VDD}
C {nfet.sym} 1120 0 0 0 {name=N61 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1140 -30 0 1 {name=l263 lab=L2_1}
C {lab_pin.sym} 1100 0 0 0 {name=l264 lab=D2}
C {lab_pin.sym} 1140 30 0 1 {name=l265 lab=L3_0}
C {lab_pin.sym} 1140 0 0 1 {name=l266 lab=VSS}
C {pfet.sym} 1120 100 0 0 {name=N62 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1140 70 0 1 {name=l267 lab=L3_0}
C {lab_pin.sym} 1100 100 0 0 {name=l268 lab=D2B}
C {lab_pin.sym} 1140 130 0 1 {name=l269 lab=L2_1}
C {lab_pin.sym} 1140 100 0 1 {name=l270 lab=VDD}
C {nfet.sym} 1000 200 0 0 {name=N63 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 170 0 1 {name=l271 lab=L2_2}
C {lab_pin.sym} 980 200 0 0 {name=l272 lab=D2B}
C {lab_pin.sym} 1020 230 0 1 {name=l273 lab=L3_1}
C {lab_pin.sym} 1020 200 0 1 {name=l274 lab=VSS}
C {pfet.sym} 1000 300 0 0 {name=N64 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 270 0 1 {name=l275 lab=L3_1}
C {lab_pin.sym} 980 300 0 0 {name=l276 lab=D2}
C {lab_pin.sym} 1020 330 0 1 {name=l277 lab=L2_2}
C {lab_pin.sym} 1020 300 0 1 {name=l278 lab=VDD}
C {nfet.sym} 1120 200 0 0 {name=N65 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1140 170 0 1 {name=l279 lab=L2_3}
C {lab_pin.sym} 1100 200 0 0 {name=l280 lab=D2}
C {lab_pin.sym} 1140 230 0 1 {name=l281 lab=L3_1}
C {lab_pin.sym} 1140 200 0 1 {name=l282 lab=VSS}
C {pfet.sym} 1120 300 0 0 {name=N66 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1140 270 0 1 {name=l283 lab=L3_1}
C {lab_pin.sym} 1100 300 0 0 {name=l284 lab=D2B}
C {lab_pin.sym} 1140 330 0 1 {name=l285 lab=L2_3}
C {lab_pin.sym} 1140 300 0 1 {name=l286 lab=VDD}
C {nfet.sym} 1300 0 0 0 {name=N67 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1320 -30 0 1 {name=l287 lab=L3_0}
C {lab_pin.sym} 1280 0 0 0 {name=l288 lab=D3B}
C {lab_pin.sym} 1320 30 0 1 {name=l289 lab=VFINE}
C {lab_pin.sym} 1320 0 0 1 {name=l290 lab=VSS}
C {pfet.sym} 1300 100 0 0 {name=N68 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1320 70 0 1 {name=l291 lab=VFINE}
C {lab_pin.sym} 1280 100 0 0 {name=l292 lab=D3}
C {lab_pin.sym} 1320 130 0 1 {name=l293 lab=L3_0}
C {lab_pin.sym} 1320 100 0 1 {name=l294 lab=VDD}
C {nfet.sym} 1420 0 0 0 {name=N69 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1440 -30 0 1 {name=l295 lab=L3_1}
C {lab_pin.sym} 1400 0 0 0 {name=l296 lab=D3}
C {lab_pin.sym} 1440 30 0 1 {name=l297 lab=VFINE}
C {lab_pin.sym} 1440 0 0 1 {name=l298 lab=VSS}
C {pfet.sym} 1420 100 0 0 {name=N70 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1440 70 0 1 {name=l299 lab=VFINE}
C {lab_pin.sym} 1400 100 0 0 {name=l300 lab=D3B}
C {lab_pin.sym} 1440 130 0 1 {name=l301 lab=L3_1}
C {lab_pin.sym} 1440 100 0 1 {name=l302 lab=VDD}
T {leaf G (the Gray word D3..D0) takes tap gray-to-binary(G),} 400 -160 0 0 0.2 0.2 {}
T {so every code step moves one select bit and one tap} 400 -140 0 0 0.2 0.2 {}
T {slvt 8 fins: four in series settle with the decap in 1 ns at ss_hot} 400 -120 0 0 0.2 0.2 {}
C {capa.sym} 1700 200 0 0 {name=C1 value="\{50f*cap_scale\}" m=1}
C {lab_pin.sym} 1700 170 0 1 {name=l303 lab=VFINE}
C {lab_pin.sym} 1700 230 0 1 {name=l304 lab=VSS}
T {50 fF: settles in 1 ns at ss_hot with the switch's junctions (dac bench)} 1640 300 0 0 0.2 0.2 {}
T {48 fins: ties FINE to vfine within the 5 ps between paired kicks (dac bench)} 1860 420 0 0 0.2 0.2 {}
C {nfet.sym} 1900 200 0 0 {name=N71 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1920 170 0 1 {name=l305 lab=VFINE}
C {lab_pin.sym} 1880 200 0 0 {name=l306 lab=FVF}
C {lab_pin.sym} 1920 230 0 1 {name=l307 lab=FINE}
C {lab_pin.sym} 1920 200 0 1 {name=l308 lab=VSS}
C {pfet.sym} 1900 300 0 0 {name=N72 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1920 270 0 1 {name=l309 lab=FINE}
C {lab_pin.sym} 1880 300 0 0 {name=l310 lab=FVFB}
C {lab_pin.sym} 1920 330 0 1 {name=l311 lab=VFINE}
C {lab_pin.sym} 1920 300 0 1 {name=l312 lab=VDD}
