v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -220 0 0 {name=p2 lab=CKDIV}
C {iopin.sym} -400 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} -400 -60 0 1 {name=p4 lab=VSS}
T {ck0 divided by 8, three TSPC toggle stages, no reset} -400 -560 0 0 0.3 0.3 {}
C {pfet.sym} 0 -190 0 0 {name=NINP model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -190 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=VDD}
C {nfet.sym} 0 -70 0 0 {name=NINN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 -70 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=VSS}
T {4+4 fins: exactly a segment input} -40 -300 0 0 0.2 0.2 {}
C {pfet.sym} 300 -300 0 0 {name=NT11 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=Q1}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=A1}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=VDD}
C {nfet.sym} 300 -50 0 0 {name=NT12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -80 0 1 {name=l13 lab=A1}
C {lab_pin.sym} 280 -50 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 320 -20 0 1 {name=l15 lab=S1A}
C {lab_pin.sym} 320 -50 0 1 {name=l16 lab=VSS}
C {nfet.sym} 300 200 0 0 {name=NT13 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 170 0 1 {name=l17 lab=S1A}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=Q1}
C {lab_pin.sym} 320 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l20 lab=VSS}
C {pfet.sym} 550 -300 0 0 {name=NT14 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 570 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 530 -300 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 570 -270 0 1 {name=l23 lab=S1B}
C {lab_pin.sym} 570 -300 0 1 {name=l24 lab=VDD}
C {pfet.sym} 550 -50 0 0 {name=NT15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 570 -80 0 1 {name=l25 lab=S1B}
C {lab_pin.sym} 530 -50 0 0 {name=l26 lab=A1}
C {lab_pin.sym} 570 -20 0 1 {name=l27 lab=B1}
C {lab_pin.sym} 570 -50 0 1 {name=l28 lab=VDD}
C {nfet.sym} 550 200 0 0 {name=NT16 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 570 170 0 1 {name=l29 lab=B1}
C {lab_pin.sym} 530 200 0 0 {name=l30 lab=INB}
C {lab_pin.sym} 570 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 570 200 0 1 {name=l32 lab=VSS}
C {pfet.sym} 800 -300 0 0 {name=NT17 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=S1C}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=VDD}
C {pfet.sym} 800 -50 0 0 {name=NT18 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 -80 0 1 {name=l37 lab=S1C}
C {lab_pin.sym} 780 -50 0 0 {name=l38 lab=INB}
C {lab_pin.sym} 820 -20 0 1 {name=l39 lab=Q1}
C {lab_pin.sym} 820 -50 0 1 {name=l40 lab=VDD}
C {nfet.sym} 800 200 0 0 {name=NT19 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=Q1}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VSS}
T {first stage toggles on the falling INB edge, so every CKDIV edge follows a rising IN edge} 260 -420 0 0 0.2 0.2 {}
C {pfet.sym} 1100 -300 0 0 {name=NT21 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l46 lab=Q2}
C {lab_pin.sym} 1120 -270 0 1 {name=l47 lab=S2A}
C {lab_pin.sym} 1120 -300 0 1 {name=l48 lab=VDD}
C {pfet.sym} 1100 -50 0 0 {name=NT22 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 -80 0 1 {name=l49 lab=S2A}
C {lab_pin.sym} 1080 -50 0 0 {name=l50 lab=Q1}
C {lab_pin.sym} 1120 -20 0 1 {name=l51 lab=A2}
C {lab_pin.sym} 1120 -50 0 1 {name=l52 lab=VDD}
C {nfet.sym} 1100 200 0 0 {name=NT23 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 170 0 1 {name=l53 lab=A2}
C {lab_pin.sym} 1080 200 0 0 {name=l54 lab=Q2}
C {lab_pin.sym} 1120 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l56 lab=VSS}
C {pfet.sym} 1350 -300 0 0 {name=NT24 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1370 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1330 -300 0 0 {name=l58 lab=Q1}
C {lab_pin.sym} 1370 -270 0 1 {name=l59 lab=B2}
C {lab_pin.sym} 1370 -300 0 1 {name=l60 lab=VDD}
C {nfet.sym} 1350 -50 0 0 {name=NT25 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1370 -80 0 1 {name=l61 lab=B2}
C {lab_pin.sym} 1330 -50 0 0 {name=l62 lab=A2}
C {lab_pin.sym} 1370 -20 0 1 {name=l63 lab=S2B}
C {lab_pin.sym} 1370 -50 0 1 {name=l64 lab=VSS}
C {nfet.sym} 1350 200 0 0 {name=NT26 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1370 170 0 1 {name=l65 lab=S2B}
C {lab_pin.sym} 1330 200 0 0 {name=l66 lab=Q1}
C {lab_pin.sym} 1370 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1370 200 0 1 {name=l68 lab=VSS}
C {pfet.sym} 1600 -300 0 0 {name=NT27 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 -330 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l70 lab=B2}
C {lab_pin.sym} 1620 -270 0 1 {name=l71 lab=Q2}
C {lab_pin.sym} 1620 -300 0 1 {name=l72 lab=VDD}
C {nfet.sym} 1600 -50 0 0 {name=NT28 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 -80 0 1 {name=l73 lab=Q2}
C {lab_pin.sym} 1580 -50 0 0 {name=l74 lab=Q1}
C {lab_pin.sym} 1620 -20 0 1 {name=l75 lab=S2C}
C {lab_pin.sym} 1620 -50 0 1 {name=l76 lab=VSS}
C {nfet.sym} 1600 200 0 0 {name=NT29 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 170 0 1 {name=l77 lab=S2C}
C {lab_pin.sym} 1580 200 0 0 {name=l78 lab=B2}
C {lab_pin.sym} 1620 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l80 lab=VSS}
C {pfet.sym} 1900 -300 0 0 {name=NT31 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1880 -300 0 0 {name=l82 lab=Q3}
C {lab_pin.sym} 1920 -270 0 1 {name=l83 lab=S3A}
C {lab_pin.sym} 1920 -300 0 1 {name=l84 lab=VDD}
C {pfet.sym} 1900 -50 0 0 {name=NT32 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 -80 0 1 {name=l85 lab=S3A}
C {lab_pin.sym} 1880 -50 0 0 {name=l86 lab=Q2}
C {lab_pin.sym} 1920 -20 0 1 {name=l87 lab=A3}
C {lab_pin.sym} 1920 -50 0 1 {name=l88 lab=VDD}
C {nfet.sym} 1900 200 0 0 {name=NT33 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1920 170 0 1 {name=l89 lab=A3}
C {lab_pin.sym} 1880 200 0 0 {name=l90 lab=Q3}
C {lab_pin.sym} 1920 230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l92 lab=VSS}
C {pfet.sym} 2150 -300 0 0 {name=NT34 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2170 -330 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2130 -300 0 0 {name=l94 lab=Q2}
C {lab_pin.sym} 2170 -270 0 1 {name=l95 lab=B3}
C {lab_pin.sym} 2170 -300 0 1 {name=l96 lab=VDD}
C {nfet.sym} 2150 -50 0 0 {name=NT35 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2170 -80 0 1 {name=l97 lab=B3}
C {lab_pin.sym} 2130 -50 0 0 {name=l98 lab=A3}
C {lab_pin.sym} 2170 -20 0 1 {name=l99 lab=S3B}
C {lab_pin.sym} 2170 -50 0 1 {name=l100 lab=VSS}
C {nfet.sym} 2150 200 0 0 {name=NT36 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2170 170 0 1 {name=l101 lab=S3B}
C {lab_pin.sym} 2130 200 0 0 {name=l102 lab=Q2}
C {lab_pin.sym} 2170 230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2170 200 0 1 {name=l104 lab=VSS}
C {pfet.sym} 2400 -300 0 0 {name=NT37 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 -330 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l106 lab=B3}
C {lab_pin.sym} 2420 -270 0 1 {name=l107 lab=Q3}
C {lab_pin.sym} 2420 -300 0 1 {name=l108 lab=VDD}
C {nfet.sym} 2400 -50 0 0 {name=NT38 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 -80 0 1 {name=l109 lab=Q3}
C {lab_pin.sym} 2380 -50 0 0 {name=l110 lab=Q2}
C {lab_pin.sym} 2420 -20 0 1 {name=l111 lab=S3C}
C {lab_pin.sym} 2420 -50 0 1 {name=l112 lab=VSS}
C {nfet.sym} 2400 200 0 0 {name=NT39 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 170 0 1 {name=l113 lab=S3C}
C {lab_pin.sym} 2380 200 0 0 {name=l114 lab=B3}
C {lab_pin.sym} 2420 230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l116 lab=VSS}
T {2 fins: divides at 5 GHz (div8 bench, ss_hot)} 260 320 0 0 0.2 0.2 {}
T {slvt, with 3 fins on the Q1 pull-up and the B2 and B3 discharge: the keepers' load would otherwise delay CKDIV by about 30 ps at ss_hot} 260 350 0 0 0.2 0.2 {}
C {pfet.sym} 2700 -190 0 0 {name=NOAP model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2720 -220 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2680 -190 0 0 {name=l118 lab=Q3}
C {lab_pin.sym} 2720 -160 0 1 {name=l119 lab=Q3B}
C {lab_pin.sym} 2720 -190 0 1 {name=l120 lab=VDD}
C {nfet.sym} 2700 -70 0 0 {name=NOAN model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2720 -100 0 1 {name=l121 lab=Q3B}
C {lab_pin.sym} 2680 -70 0 0 {name=l122 lab=Q3}
C {lab_pin.sym} 2720 -40 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2720 -70 0 1 {name=l124 lab=VSS}
C {pfet.sym} 3000 -190 0 0 {name=NOBP model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 3020 -220 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2980 -190 0 0 {name=l126 lab=Q3B}
C {lab_pin.sym} 3020 -160 0 1 {name=l127 lab=CKDIV}
C {lab_pin.sym} 3020 -190 0 1 {name=l128 lab=VDD}
C {nfet.sym} 3000 -70 0 0 {name=NOBN model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 3020 -100 0 1 {name=l129 lab=CKDIV}
C {lab_pin.sym} 2980 -70 0 0 {name=l130 lab=Q3B}
C {lab_pin.sym} 3020 -40 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 -70 0 1 {name=l132 lab=VSS}
T {2 then 6 fins: light load on Q3, drives about 30 gate fins} 2660 -300 0 0 0.2 0.2 {}
C {pfet.sym} 300 520 0 0 {name=NV1QP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 490 0 1 {name=l_NV1QP_t lab=VDD}
C {lab_pin.sym} 280 520 0 0 {name=l_NV1QP_g lab=Q1}
C {lab_pin.sym} 320 550 0 1 {name=l_NV1QP_b lab=Q1N}
C {lab_pin.sym} 320 520 0 1 {name=l_NV1QP_w lab=VDD}
C {nfet.sym} 300 650 0 0 {name=NV1QN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 620 0 1 {name=l_NV1QN_t lab=Q1N}
C {lab_pin.sym} 280 650 0 0 {name=l_NV1QN_g lab=Q1}
C {lab_pin.sym} 320 680 0 1 {name=l_NV1QN_b lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l_NV1QN_w lab=VSS}
C {pfet.sym} 550 520 0 0 {name=NV1BP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 490 0 1 {name=l_NV1BP_t lab=VDD}
C {lab_pin.sym} 530 520 0 0 {name=l_NV1BP_g lab=B1}
C {lab_pin.sym} 570 550 0 1 {name=l_NV1BP_b lab=B1N}
C {lab_pin.sym} 570 520 0 1 {name=l_NV1BP_w lab=VDD}
C {nfet.sym} 550 650 0 0 {name=NV1BN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 620 0 1 {name=l_NV1BN_t lab=B1N}
C {lab_pin.sym} 530 650 0 0 {name=l_NV1BN_g lab=B1}
C {lab_pin.sym} 570 680 0 1 {name=l_NV1BN_b lab=VSS}
C {lab_pin.sym} 570 650 0 1 {name=l_NV1BN_w lab=VSS}
C {pfet.sym} 800 520 0 0 {name=NV1AP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 490 0 1 {name=l_NV1AP_t lab=VDD}
C {lab_pin.sym} 780 520 0 0 {name=l_NV1AP_g lab=A1}
C {lab_pin.sym} 820 550 0 1 {name=l_NV1AP_b lab=A1N}
C {lab_pin.sym} 820 520 0 1 {name=l_NV1AP_w lab=VDD}
C {nfet.sym} 800 650 0 0 {name=NV1AN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 620 0 1 {name=l_NV1AN_t lab=A1N}
C {lab_pin.sym} 780 650 0 0 {name=l_NV1AN_g lab=A1}
C {lab_pin.sym} 820 680 0 1 {name=l_NV1AN_b lab=VSS}
C {lab_pin.sym} 820 650 0 1 {name=l_NV1AN_w lab=VSS}
C {pfet.sym} 300 820 0 0 {name=NK1QP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 790 0 1 {name=l_NK1QP_t lab=S1C}
C {lab_pin.sym} 280 820 0 0 {name=l_NK1QP_g lab=Q1N}
C {lab_pin.sym} 320 850 0 1 {name=l_NK1QP_b lab=Q1}
C {lab_pin.sym} 320 820 0 1 {name=l_NK1QP_w lab=VDD}
C {nfet.sym} 300 950 0 0 {name=NK1QN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 920 0 1 {name=l_NK1QN_t lab=Q1}
C {lab_pin.sym} 280 950 0 0 {name=l_NK1QN_g lab=Q1N}
C {lab_pin.sym} 320 980 0 1 {name=l_NK1QN_b lab=K1Q}
C {lab_pin.sym} 320 950 0 1 {name=l_NK1QN_w lab=VSS}
C {nfet.sym} 300 1080 0 0 {name=NK1QC model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 320 1050 0 1 {name=l_NK1QC_t lab=K1Q}
C {lab_pin.sym} 280 1080 0 0 {name=l_NK1QC_g lab=INB}
C {lab_pin.sym} 320 1110 0 1 {name=l_NK1QC_b lab=VSS}
C {lab_pin.sym} 320 1080 0 1 {name=l_NK1QC_w lab=VSS}
C {pfet.sym} 550 820 0 0 {name=NK1BP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 790 0 1 {name=l_NK1BP_t lab=S1B}
C {lab_pin.sym} 530 820 0 0 {name=l_NK1BP_g lab=B1N}
C {lab_pin.sym} 570 850 0 1 {name=l_NK1BP_b lab=B1}
C {lab_pin.sym} 570 820 0 1 {name=l_NK1BP_w lab=VDD}
C {nfet.sym} 550 950 0 0 {name=NK1BN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 920 0 1 {name=l_NK1BN_t lab=B1}
C {lab_pin.sym} 530 950 0 0 {name=l_NK1BN_g lab=B1N}
C {lab_pin.sym} 570 980 0 1 {name=l_NK1BN_b lab=K1B}
C {lab_pin.sym} 570 950 0 1 {name=l_NK1BN_w lab=VSS}
C {nfet.sym} 550 1080 0 0 {name=NK1BA model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 1050 0 1 {name=l_NK1BA_t lab=K1B}
C {lab_pin.sym} 530 1080 0 0 {name=l_NK1BA_g lab=A1}
C {lab_pin.sym} 570 1110 0 1 {name=l_NK1BA_b lab=VSS}
C {lab_pin.sym} 570 1080 0 1 {name=l_NK1BA_w lab=VSS}
C {pfet.sym} 800 820 0 0 {name=NK1AC model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 790 0 1 {name=l_NK1AC_t lab=VDD}
C {lab_pin.sym} 780 820 0 0 {name=l_NK1AC_g lab=INB}
C {lab_pin.sym} 820 850 0 1 {name=l_NK1AC_b lab=K1A}
C {lab_pin.sym} 820 820 0 1 {name=l_NK1AC_w lab=VDD}
C {pfet.sym} 800 950 0 0 {name=NK1AP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 920 0 1 {name=l_NK1AP_t lab=K1A}
C {lab_pin.sym} 780 950 0 0 {name=l_NK1AP_g lab=A1N}
C {lab_pin.sym} 820 980 0 1 {name=l_NK1AP_b lab=A1}
C {lab_pin.sym} 820 950 0 1 {name=l_NK1AP_w lab=VDD}
C {pfet.sym} 1100 520 0 0 {name=NV2QP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 490 0 1 {name=l_NV2QP_t lab=VDD}
C {lab_pin.sym} 1080 520 0 0 {name=l_NV2QP_g lab=Q2}
C {lab_pin.sym} 1120 550 0 1 {name=l_NV2QP_b lab=Q2N}
C {lab_pin.sym} 1120 520 0 1 {name=l_NV2QP_w lab=VDD}
C {nfet.sym} 1100 650 0 0 {name=NV2QN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 620 0 1 {name=l_NV2QN_t lab=Q2N}
C {lab_pin.sym} 1080 650 0 0 {name=l_NV2QN_g lab=Q2}
C {lab_pin.sym} 1120 680 0 1 {name=l_NV2QN_b lab=VSS}
C {lab_pin.sym} 1120 650 0 1 {name=l_NV2QN_w lab=VSS}
C {pfet.sym} 1350 520 0 0 {name=NV2BP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1370 490 0 1 {name=l_NV2BP_t lab=VDD}
C {lab_pin.sym} 1330 520 0 0 {name=l_NV2BP_g lab=B2}
C {lab_pin.sym} 1370 550 0 1 {name=l_NV2BP_b lab=B2N}
C {lab_pin.sym} 1370 520 0 1 {name=l_NV2BP_w lab=VDD}
C {nfet.sym} 1350 650 0 0 {name=NV2BN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1370 620 0 1 {name=l_NV2BN_t lab=B2N}
C {lab_pin.sym} 1330 650 0 0 {name=l_NV2BN_g lab=B2}
C {lab_pin.sym} 1370 680 0 1 {name=l_NV2BN_b lab=VSS}
C {lab_pin.sym} 1370 650 0 1 {name=l_NV2BN_w lab=VSS}
C {pfet.sym} 1600 520 0 0 {name=NV2AP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 490 0 1 {name=l_NV2AP_t lab=VDD}
C {lab_pin.sym} 1580 520 0 0 {name=l_NV2AP_g lab=A2}
C {lab_pin.sym} 1620 550 0 1 {name=l_NV2AP_b lab=A2N}
C {lab_pin.sym} 1620 520 0 1 {name=l_NV2AP_w lab=VDD}
C {nfet.sym} 1600 650 0 0 {name=NV2AN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 620 0 1 {name=l_NV2AN_t lab=A2N}
C {lab_pin.sym} 1580 650 0 0 {name=l_NV2AN_g lab=A2}
C {lab_pin.sym} 1620 680 0 1 {name=l_NV2AN_b lab=VSS}
C {lab_pin.sym} 1620 650 0 1 {name=l_NV2AN_w lab=VSS}
C {pfet.sym} 1100 820 0 0 {name=NK2QC model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 790 0 1 {name=l_NK2QC_t lab=VDD}
C {lab_pin.sym} 1080 820 0 0 {name=l_NK2QC_g lab=Q1}
C {lab_pin.sym} 1120 850 0 1 {name=l_NK2QC_b lab=K2Q}
C {lab_pin.sym} 1120 820 0 1 {name=l_NK2QC_w lab=VDD}
C {pfet.sym} 1100 950 0 0 {name=NK2QP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 920 0 1 {name=l_NK2QP_t lab=K2Q}
C {lab_pin.sym} 1080 950 0 0 {name=l_NK2QP_g lab=Q2N}
C {lab_pin.sym} 1120 980 0 1 {name=l_NK2QP_b lab=Q2}
C {lab_pin.sym} 1120 950 0 1 {name=l_NK2QP_w lab=VDD}
C {nfet.sym} 1100 1080 0 0 {name=NK2QN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 1050 0 1 {name=l_NK2QN_t lab=Q2}
C {lab_pin.sym} 1080 1080 0 0 {name=l_NK2QN_g lab=Q2N}
C {lab_pin.sym} 1120 1110 0 1 {name=l_NK2QN_b lab=S2C}
C {lab_pin.sym} 1120 1080 0 1 {name=l_NK2QN_w lab=VSS}
C {pfet.sym} 1350 820 0 0 {name=NK2BA model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1370 790 0 1 {name=l_NK2BA_t lab=VDD}
C {lab_pin.sym} 1330 820 0 0 {name=l_NK2BA_g lab=A2}
C {lab_pin.sym} 1370 850 0 1 {name=l_NK2BA_b lab=K2B}
C {lab_pin.sym} 1370 820 0 1 {name=l_NK2BA_w lab=VDD}
C {pfet.sym} 1350 950 0 0 {name=NK2BP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1370 920 0 1 {name=l_NK2BP_t lab=K2B}
C {lab_pin.sym} 1330 950 0 0 {name=l_NK2BP_g lab=B2N}
C {lab_pin.sym} 1370 980 0 1 {name=l_NK2BP_b lab=B2}
C {lab_pin.sym} 1370 950 0 1 {name=l_NK2BP_w lab=VDD}
C {nfet.sym} 1350 1080 0 0 {name=NK2BN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1370 1050 0 1 {name=l_NK2BN_t lab=B2}
C {lab_pin.sym} 1330 1080 0 0 {name=l_NK2BN_g lab=B2N}
C {lab_pin.sym} 1370 1110 0 1 {name=l_NK2BN_b lab=S2B}
C {lab_pin.sym} 1370 1080 0 1 {name=l_NK2BN_w lab=VSS}
C {nfet.sym} 1600 950 0 0 {name=NK2AN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 920 0 1 {name=l_NK2AN_t lab=A2}
C {lab_pin.sym} 1580 950 0 0 {name=l_NK2AN_g lab=A2N}
C {lab_pin.sym} 1620 980 0 1 {name=l_NK2AN_b lab=K2A}
C {lab_pin.sym} 1620 950 0 1 {name=l_NK2AN_w lab=VSS}
C {nfet.sym} 1600 1080 0 0 {name=NK2AC model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 1050 0 1 {name=l_NK2AC_t lab=K2A}
C {lab_pin.sym} 1580 1080 0 0 {name=l_NK2AC_g lab=Q1}
C {lab_pin.sym} 1620 1110 0 1 {name=l_NK2AC_b lab=VSS}
C {lab_pin.sym} 1620 1080 0 1 {name=l_NK2AC_w lab=VSS}
C {pfet.sym} 2150 520 0 0 {name=NV3BP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2170 490 0 1 {name=l_NV3BP_t lab=VDD}
C {lab_pin.sym} 2130 520 0 0 {name=l_NV3BP_g lab=B3}
C {lab_pin.sym} 2170 550 0 1 {name=l_NV3BP_b lab=B3N}
C {lab_pin.sym} 2170 520 0 1 {name=l_NV3BP_w lab=VDD}
C {nfet.sym} 2150 650 0 0 {name=NV3BN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2170 620 0 1 {name=l_NV3BN_t lab=B3N}
C {lab_pin.sym} 2130 650 0 0 {name=l_NV3BN_g lab=B3}
C {lab_pin.sym} 2170 680 0 1 {name=l_NV3BN_b lab=VSS}
C {lab_pin.sym} 2170 650 0 1 {name=l_NV3BN_w lab=VSS}
C {pfet.sym} 2400 520 0 0 {name=NV3AP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 490 0 1 {name=l_NV3AP_t lab=VDD}
C {lab_pin.sym} 2380 520 0 0 {name=l_NV3AP_g lab=A3}
C {lab_pin.sym} 2420 550 0 1 {name=l_NV3AP_b lab=A3N}
C {lab_pin.sym} 2420 520 0 1 {name=l_NV3AP_w lab=VDD}
C {nfet.sym} 2400 650 0 0 {name=NV3AN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 620 0 1 {name=l_NV3AN_t lab=A3N}
C {lab_pin.sym} 2380 650 0 0 {name=l_NV3AN_g lab=A3}
C {lab_pin.sym} 2420 680 0 1 {name=l_NV3AN_b lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l_NV3AN_w lab=VSS}
C {pfet.sym} 1900 820 0 0 {name=NK3QC model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 790 0 1 {name=l_NK3QC_t lab=VDD}
C {lab_pin.sym} 1880 820 0 0 {name=l_NK3QC_g lab=Q2}
C {lab_pin.sym} 1920 850 0 1 {name=l_NK3QC_b lab=K3Q}
C {lab_pin.sym} 1920 820 0 1 {name=l_NK3QC_w lab=VDD}
C {pfet.sym} 1900 950 0 0 {name=NK3QP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 920 0 1 {name=l_NK3QP_t lab=K3Q}
C {lab_pin.sym} 1880 950 0 0 {name=l_NK3QP_g lab=Q3B}
C {lab_pin.sym} 1920 980 0 1 {name=l_NK3QP_b lab=Q3}
C {lab_pin.sym} 1920 950 0 1 {name=l_NK3QP_w lab=VDD}
C {nfet.sym} 1900 1080 0 0 {name=NK3QN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 1050 0 1 {name=l_NK3QN_t lab=Q3}
C {lab_pin.sym} 1880 1080 0 0 {name=l_NK3QN_g lab=Q3B}
C {lab_pin.sym} 1920 1110 0 1 {name=l_NK3QN_b lab=S3C}
C {lab_pin.sym} 1920 1080 0 1 {name=l_NK3QN_w lab=VSS}
C {pfet.sym} 2150 820 0 0 {name=NK3BA model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2170 790 0 1 {name=l_NK3BA_t lab=VDD}
C {lab_pin.sym} 2130 820 0 0 {name=l_NK3BA_g lab=A3}
C {lab_pin.sym} 2170 850 0 1 {name=l_NK3BA_b lab=K3B}
C {lab_pin.sym} 2170 820 0 1 {name=l_NK3BA_w lab=VDD}
C {pfet.sym} 2150 950 0 0 {name=NK3BP model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2170 920 0 1 {name=l_NK3BP_t lab=K3B}
C {lab_pin.sym} 2130 950 0 0 {name=l_NK3BP_g lab=B3N}
C {lab_pin.sym} 2170 980 0 1 {name=l_NK3BP_b lab=B3}
C {lab_pin.sym} 2170 950 0 1 {name=l_NK3BP_w lab=VDD}
C {nfet.sym} 2150 1080 0 0 {name=NK3BN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2170 1050 0 1 {name=l_NK3BN_t lab=B3}
C {lab_pin.sym} 2130 1080 0 0 {name=l_NK3BN_g lab=B3N}
C {lab_pin.sym} 2170 1110 0 1 {name=l_NK3BN_b lab=S3B}
C {lab_pin.sym} 2170 1080 0 1 {name=l_NK3BN_w lab=VSS}
C {nfet.sym} 2400 950 0 0 {name=NK3AN model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 920 0 1 {name=l_NK3AN_t lab=A3}
C {lab_pin.sym} 2380 950 0 0 {name=l_NK3AN_g lab=A3N}
C {lab_pin.sym} 2420 980 0 1 {name=l_NK3AN_b lab=K3A}
C {lab_pin.sym} 2420 950 0 1 {name=l_NK3AN_w lab=VSS}
C {nfet.sym} 2400 1080 0 0 {name=NK3AC model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 1050 0 1 {name=l_NK3AC_t lab=K3A}
C {lab_pin.sym} 2380 1080 0 0 {name=l_NK3AC_g lab=Q2}
C {lab_pin.sym} 2420 1110 0 1 {name=l_NK3AC_b lab=VSS}
C {lab_pin.sym} 2420 1080 0 1 {name=l_NK3AC_w lab=VSS}
T {1-fin keepers hold A, B and Q of every stage in both clock phases, so no node floats when ck0 stops at either level} 260 450 0 0 0.2 0.2 {}
T {each keeper is gated so that it only ever agrees with its node: the A and B keepers act only while the stage evaluates, the Q keepers only while it holds} 260 475 0 0 0.2 0.2 {}
T {Q2 and Q3 keep their high level through the clocked PMOS at the supply side, so nothing shares charge onto a held-low output} 260 1180 0 0 0.2 0.2 {}
