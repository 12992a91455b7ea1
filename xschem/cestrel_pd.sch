v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CKR}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=CKD}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=CKDIV}
C {opin.sym} -400 -60 0 0 {name=p4 lab=LATE}
C {iopin.sym} -400 20 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 1 {name=p6 lab=VSS}
T {phase detector: StrongARM on the rising CKR edge, LATE = 1 when CKD was already high} -400 -700 0 0 0.3 0.3 {}
C {pfet.sym} 0 -310 0 0 {name=NCKRP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -340 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -310 0 0 {name=l2 lab=CKR}
C {lab_pin.sym} 20 -280 0 1 {name=l3 lab=CKRB}
C {lab_pin.sym} 20 -310 0 1 {name=l4 lab=VDD}
C {nfet.sym} 0 -190 0 0 {name=NCKRN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=CKRB}
C {lab_pin.sym} -20 -190 0 0 {name=l6 lab=CKR}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=VSS}
C {pfet.sym} 300 -310 0 0 {name=NCLKP model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 320 -340 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -310 0 0 {name=l10 lab=CKRB}
C {lab_pin.sym} 320 -280 0 1 {name=l11 lab=CLK}
C {lab_pin.sym} 320 -310 0 1 {name=l12 lab=VDD}
C {nfet.sym} 300 -190 0 0 {name=NCLKN model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 320 -220 0 1 {name=l13 lab=CLK}
C {lab_pin.sym} 280 -190 0 0 {name=l14 lab=CKRB}
C {lab_pin.sym} 320 -160 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -190 0 1 {name=l16 lab=VSS}
C {pfet.sym} 0 190 0 0 {name=NDATP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 160 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 190 0 0 {name=l18 lab=CKD}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=DATA}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=VDD}
C {nfet.sym} 0 310 0 0 {name=NDATN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 280 0 1 {name=l21 lab=DATA}
C {lab_pin.sym} -20 310 0 0 {name=l22 lab=CKD}
C {lab_pin.sym} 20 340 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 310 0 1 {name=l24 lab=VSS}
C {pfet.sym} 300 190 0 0 {name=NDASP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 160 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 280 190 0 0 {name=l26 lab=DATA}
C {lab_pin.sym} 320 220 0 1 {name=l27 lab=DATAB}
C {lab_pin.sym} 320 190 0 1 {name=l28 lab=VDD}
C {nfet.sym} 300 310 0 0 {name=NDASN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 280 0 1 {name=l29 lab=DATAB}
C {lab_pin.sym} 280 310 0 0 {name=l30 lab=DATA}
C {lab_pin.sym} 320 340 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 310 0 1 {name=l32 lab=VSS}
T {4+4 fins: exactly a segment input} -40 -450 0 0 0.2 0.2 {}
T {12+12 fins: sharp edge on the 12-fin tail and the resets} 260 -420 0 0 0.2 0.2 {}
T {4+4 fins: DATAB, the complement of DATA, is the reference side} 260 420 0 0 0.2 0.2 {}
C {pfet.sym} 800 -450 0 0 {name=NRA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -480 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -450 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 820 -420 0 1 {name=l35 lab=OUTA}
C {lab_pin.sym} 820 -450 0 1 {name=l36 lab=VDD}
C {pfet.sym} 1050 -450 0 0 {name=NPA model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1070 -480 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1030 -450 0 0 {name=l38 lab=OUTB}
C {lab_pin.sym} 1070 -420 0 1 {name=l39 lab=OUTA}
C {lab_pin.sym} 1070 -450 0 1 {name=l40 lab=VDD}
C {pfet.sym} 1300 -450 0 0 {name=NPB model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 -480 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 -450 0 0 {name=l42 lab=OUTA}
C {lab_pin.sym} 1320 -420 0 1 {name=l43 lab=OUTB}
C {lab_pin.sym} 1320 -450 0 1 {name=l44 lab=VDD}
C {pfet.sym} 1550 -450 0 0 {name=NRB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1570 -480 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1530 -450 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 1570 -420 0 1 {name=l47 lab=OUTB}
C {lab_pin.sym} 1570 -450 0 1 {name=l48 lab=VDD}
C {pfet.sym} 800 -200 0 0 {name=NRXA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 -230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 820 -170 0 1 {name=l51 lab=XA}
C {lab_pin.sym} 820 -200 0 1 {name=l52 lab=VDD}
C {nfet.sym} 1050 -200 0 0 {name=NXA model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1070 -230 0 1 {name=l53 lab=OUTA}
C {lab_pin.sym} 1030 -200 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 1070 -170 0 1 {name=l55 lab=XA}
C {lab_pin.sym} 1070 -200 0 1 {name=l56 lab=VSS}
C {nfet.sym} 1300 -200 0 0 {name=NXB model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1320 -230 0 1 {name=l57 lab=OUTB}
C {lab_pin.sym} 1280 -200 0 0 {name=l58 lab=OUTA}
C {lab_pin.sym} 1320 -170 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 lab=VSS}
C {pfet.sym} 1550 -200 0 0 {name=NRXB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1570 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1530 -200 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 1570 -170 0 1 {name=l63 lab=XB}
C {lab_pin.sym} 1570 -200 0 1 {name=l64 lab=VDD}
C {nfet.sym} 800 50 0 0 {name=NKA model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 20 0 1 {name=l65 lab=XA}
C {lab_pin.sym} 780 50 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 820 80 0 1 {name=l67 lab=TAIL}
C {lab_pin.sym} 820 50 0 1 {name=l68 lab=VSS}
C {nfet.sym} 1050 50 0 0 {name=NINA model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1070 20 0 1 {name=l69 lab=XA}
C {lab_pin.sym} 1030 50 0 0 {name=l70 lab=DATA}
C {lab_pin.sym} 1070 80 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} 1070 50 0 1 {name=l72 lab=VSS}
C {nfet.sym} 1300 50 0 0 {name=NINB model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 20 0 1 {name=l73 lab=XB}
C {lab_pin.sym} 1280 50 0 0 {name=l74 lab=DATAB}
C {lab_pin.sym} 1320 80 0 1 {name=l75 lab=TAIL}
C {lab_pin.sym} 1320 50 0 1 {name=l76 lab=VSS}
C {nfet.sym} 1550 50 0 0 {name=NKB model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1570 20 0 1 {name=l77 lab=XB}
C {lab_pin.sym} 1530 50 0 0 {name=l78 lab=CLK}
C {lab_pin.sym} 1570 80 0 1 {name=l79 lab=TAIL}
C {lab_pin.sym} 1570 50 0 1 {name=l80 lab=VSS}
C {nfet.sym} 1175 300 0 0 {name=NTAIL model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1195 270 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 1155 300 0 0 {name=l82 lab=CLK}
C {lab_pin.sym} 1195 330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1195 300 0 1 {name=l84 lab=VSS}
T {resets 1 fin: half a period to precharge} 740 -560 0 0 0.2 0.2 {}
T {latch 6n/4p fins: large against the fixed wire load of OUTA and OUTB} 1000 -560 0 0 0.2 0.2 {}
T {NKA, NKB 3 fins: keep a path to the tail after an input has swung off, so the latch never stalls} 740 160 0 0 0.2 0.2 {}
T {input pair 4 fins: 7.5 mV sigma each} 1000 190 0 0 0.2 0.2 {}
T {tail 12 fins: fast common-mode fall, aperture tracks the replica over corners} 1000 400 0 0 0.2 0.2 {}
C {pfet.sym} 1900 -250 0 0 {name=NSETA model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 -280 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1880 -250 0 0 {name=l86 lab=OUTB}
C {lab_pin.sym} 1920 -220 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 1920 -250 0 1 {name=l88 lab=VDD}
C {pfet.sym} 2400 -250 0 0 {name=NSETB model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 -280 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2380 -250 0 0 {name=l90 lab=OUTA}
C {lab_pin.sym} 2420 -220 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 2420 -250 0 1 {name=l92 lab=VDD}
C {pfet.sym} 2150 40 0 0 {name=NQAP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2170 10 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2130 40 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2170 70 0 1 {name=l95 lab=Q}
C {lab_pin.sym} 2170 40 0 1 {name=l96 lab=VDD}
C {nfet.sym} 2150 160 0 0 {name=NQAN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2170 130 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 2130 160 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 2170 190 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2170 160 0 1 {name=l100 lab=VSS}
C {pfet.sym} 2650 40 0 0 {name=NQBP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2670 10 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2630 40 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 2670 70 0 1 {name=l103 lab=QB}
C {lab_pin.sym} 2670 40 0 1 {name=l104 lab=VDD}
C {nfet.sym} 2650 160 0 0 {name=NQBN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2670 130 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 2630 160 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2670 190 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2670 160 0 1 {name=l108 lab=VSS}
T {set devices 8 fins against a latch of 2-fin NMOS and 1-fin PMOS} 1860 -400 0 0 0.2 0.2 {}
C {nfet.sym} 3000 -250 0 0 {name=NHN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -280 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 2980 -250 0 0 {name=l110 lab=CKRB}
C {lab_pin.sym} 3020 -220 0 1 {name=l111 lab=HOLD}
C {lab_pin.sym} 3020 -250 0 1 {name=l112 lab=VSS}
C {pfet.sym} 3000 0 0 0 {name=NHP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -30 0 1 {name=l113 lab=HOLD}
C {lab_pin.sym} 2980 0 0 0 {name=l114 lab=CLK}
C {lab_pin.sym} 3020 30 0 1 {name=l115 lab=QB}
C {lab_pin.sym} 3020 0 0 1 {name=l116 lab=VDD}
C {pfet.sym} 3250 -190 0 0 {name=NHIP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3270 -220 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 3230 -190 0 0 {name=l118 lab=HOLD}
C {lab_pin.sym} 3270 -160 0 1 {name=l119 lab=DEC}
C {lab_pin.sym} 3270 -190 0 1 {name=l120 lab=VDD}
C {nfet.sym} 3250 -70 0 0 {name=NHIN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3270 -100 0 1 {name=l121 lab=DEC}
C {lab_pin.sym} 3230 -70 0 0 {name=l122 lab=HOLD}
C {lab_pin.sym} 3270 -40 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3270 -70 0 1 {name=l124 lab=VSS}
T {open while CKR is low, so DEC moves half a period away from the decision} 2960 -400 0 0 0.2 0.2 {}
C {pfet.sym} 3700 -190 0 0 {name=NCKBP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3720 -220 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3680 -190 0 0 {name=l126 lab=CKDIV}
C {lab_pin.sym} 3720 -160 0 1 {name=l127 lab=CKDIVB}
C {lab_pin.sym} 3720 -190 0 1 {name=l128 lab=VDD}
C {nfet.sym} 3700 -70 0 0 {name=NCKBN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3720 -100 0 1 {name=l129 lab=CKDIVB}
C {lab_pin.sym} 3680 -70 0 0 {name=l130 lab=CKDIV}
C {lab_pin.sym} 3720 -40 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3720 -70 0 1 {name=l132 lab=VSS}
C {nfet.sym} 3950 -250 0 0 {name=NMN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3970 -280 0 1 {name=l133 lab=DEC}
C {lab_pin.sym} 3930 -250 0 0 {name=l134 lab=CKDIV}
C {lab_pin.sym} 3970 -220 0 1 {name=l135 lab=M}
C {lab_pin.sym} 3970 -250 0 1 {name=l136 lab=VSS}
C {pfet.sym} 3950 0 0 0 {name=NMP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3970 -30 0 1 {name=l137 lab=M}
C {lab_pin.sym} 3930 0 0 0 {name=l138 lab=CKDIVB}
C {lab_pin.sym} 3970 30 0 1 {name=l139 lab=DEC}
C {lab_pin.sym} 3970 0 0 1 {name=l140 lab=VDD}
C {pfet.sym} 4200 -190 0 0 {name=NMIP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4220 -220 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 4180 -190 0 0 {name=l142 lab=M}
C {lab_pin.sym} 4220 -160 0 1 {name=l143 lab=MB}
C {lab_pin.sym} 4220 -190 0 1 {name=l144 lab=VDD}
C {nfet.sym} 4200 -70 0 0 {name=NMIN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4220 -100 0 1 {name=l145 lab=MB}
C {lab_pin.sym} 4180 -70 0 0 {name=l146 lab=M}
C {lab_pin.sym} 4220 -40 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 4220 -70 0 1 {name=l148 lab=VSS}
C {pfet.sym} 4450 -190 0 0 {name=NMKP model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 4470 -220 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 4430 -190 0 0 {name=l150 lab=MB}
C {lab_pin.sym} 4470 -160 0 1 {name=l151 lab=M}
C {lab_pin.sym} 4470 -190 0 1 {name=l152 lab=VDD}
C {nfet.sym} 4450 -70 0 0 {name=NMKN model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 4470 -100 0 1 {name=l153 lab=M}
C {lab_pin.sym} 4430 -70 0 0 {name=l154 lab=MB}
C {lab_pin.sym} 4470 -40 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 4470 -70 0 1 {name=l156 lab=VSS}
C {nfet.sym} 4700 -250 0 0 {name=NLN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4720 -280 0 1 {name=l157 lab=MB}
C {lab_pin.sym} 4680 -250 0 0 {name=l158 lab=CKDIVB}
C {lab_pin.sym} 4720 -220 0 1 {name=l159 lab=SL}
C {lab_pin.sym} 4720 -250 0 1 {name=l160 lab=VSS}
C {pfet.sym} 4700 0 0 0 {name=NLP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4720 -30 0 1 {name=l161 lab=SL}
C {lab_pin.sym} 4680 0 0 0 {name=l162 lab=CKDIV}
C {lab_pin.sym} 4720 30 0 1 {name=l163 lab=MB}
C {lab_pin.sym} 4720 0 0 1 {name=l164 lab=VDD}
C {pfet.sym} 4950 -190 0 0 {name=NLIP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4970 -220 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 4930 -190 0 0 {name=l166 lab=SL}
C {lab_pin.sym} 4970 -160 0 1 {name=l167 lab=LATE}
C {lab_pin.sym} 4970 -190 0 1 {name=l168 lab=VDD}
C {nfet.sym} 4950 -70 0 0 {name=NLIN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4970 -100 0 1 {name=l169 lab=LATE}
C {lab_pin.sym} 4930 -70 0 0 {name=l170 lab=SL}
C {lab_pin.sym} 4970 -40 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 4970 -70 0 1 {name=l172 lab=VSS}
C {pfet.sym} 5200 -190 0 0 {name=NLKP model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 5220 -220 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 5180 -190 0 0 {name=l174 lab=LATE}
C {lab_pin.sym} 5220 -160 0 1 {name=l175 lab=SL}
C {lab_pin.sym} 5220 -190 0 1 {name=l176 lab=VDD}
C {nfet.sym} 5200 -70 0 0 {name=NLKN model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 5220 -100 0 1 {name=l177 lab=SL}
C {lab_pin.sym} 5180 -70 0 0 {name=l178 lab=LATE}
C {lab_pin.sym} 5220 -40 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 5220 -70 0 1 {name=l180 lab=VSS}
T {samples DEC on the falling CKDIV edge, so LATE is settled half a CKDIV period before the logic clocks it} 3660 -400 0 0 0.2 0.2 {}
T {keepers 1 fin, l=60n: overdriven through the 2-fin gates} 4400 150 0 0 0.2 0.2 {}
