v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck0 receiver: CML pair, AC coupling onto a replica-biased inverter, taper to ck0} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=CKP}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=CKN}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=NBIAS}
C {opin.sym} -160 -440 0 0 {name=p4 lab=CK0}
C {iopin.sym} -160 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -160 -360 0 1 {name=p6 lab=VSS}
C {res.sym} 0 -300 0 0 {name=R1 value="\{800*res_scale\}"}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=VDD}
C {res.sym} 200 -300 0 0 {name=R2 value="\{800*res_scale\}"}
C {lab_pin.sym} 200 -330 0 1 {name=l2 lab=VDD}
C {nfet.sym} -20 -160 0 0 {name=N1 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -40 -160 0 0 {name=l3 lab=CKP}
C {lab_pin.sym} 0 -160 0 1 {name=l4 lab=VSS}
C {nfet.sym} 220 -160 0 1 {name=N2 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 240 -160 0 1 {name=l5 lab=CKN}
C {lab_pin.sym} 200 -160 0 0 {name=l6 lab=VSS}
N 0 -270 0 -190 {lab=OUTN}
N 200 -270 200 -190 {lab=OUTP}
C {lab_wire.sym} 0 -230 0 0 {name=l7 lab=OUTN}
C {lab_wire.sym} 200 -230 0 1 {name=l8 lab=OUTP}
N 0 -130 0 -100 {lab=TAIL}
N 200 -130 200 -100 {lab=TAIL}
N 0 -100 100 -100 {lab=TAIL}
N 100 -100 200 -100 {lab=TAIL}
N 100 -100 100 -70 {lab=TAIL}
C {lab_wire.sym} 50 -100 0 0 {name=l9 lab=TAIL}
C {nfet.sym} 80 -40 0 0 {name=N3 model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 60 -40 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 100 -10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 100 -40 0 1 {name=l12 lab=VSS}
T {800 ohm: 0.35 V swing a side at tt, the crossing near 0.53 V
keeps the pair out of triode at 0.60 V common mode} -60 -420 0 0 0.2 0.2 {}
T {lvt 96 fins: about 2.5 uA a fin for gm/Id near 18,
lvt rather than slvt to keep headroom at 0.60 V
common mode and ss_hot} -340 -260 0 0 0.2 0.2 {}
T {56 fins: 14 times the replica tail of cestrel_bias, 430 uA at tt} 140 -50 0 0 0.2 0.2 {}
C {capa.sym} 360 -240 0 0 {name=C1 value="\{40f*cap_scale\}"}
C {lab_pin.sym} 360 -270 0 1 {name=l13 lab=OUTP}
C {res.sym} 520 -240 0 0 {name=R3 value="\{25k*res_scale\}"}
C {lab_pin.sym} 520 -270 0 1 {name=l14 lab=TRIP}
N 360 -210 520 -210 {lab=ACIN}
N 520 -210 520 40 {lab=ACIN}
N 520 40 580 40 {lab=ACIN}
C {lab_wire.sym} 440 -210 0 1 {name=l15 lab=ACIN}
T {40 fF: kT/C on ACIN 0.37 mV rms at 125 C,
half that of 10 fF, and 98% of the swing reaches ACIN} 260 -120 0 0 0.2 0.2 {}
T {25k: 1 ns with C1} 540 -190 0 0 0.2 0.2 {}
C {pfet.sym} 720 -290 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {nfet.sym} 720 -190 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
N 700 -290 700 -190 {lab=TRIP}
N 740 -260 740 -220 {lab=TRIP}
C {lab_pin.sym} 740 -320 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 740 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 740 -160 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 740 -190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 700 -240 0 0 {name=l20 lab=TRIP}
C {lab_pin.sym} 740 -240 0 1 {name=l21 lab=TRIP}
T {replica of INV1, input tied to output,
so TRIP sits on the INV1 threshold} 780 -330 0 0 0.2 0.2 {}
C {pfet.sym} 600 -10 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {nfet.sym} 600 90 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
N 580 -10 580 90 {lab=ACIN}
N 620 20 620 60 {lab=MID1}
C {lab_pin.sym} 620 -40 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -10 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=l25 lab=VSS}
C {pfet.sym} 760 -10 0 0 {name=N8 model=pmos_lvt l=20n nfin=14}
C {nfet.sym} 760 90 0 0 {name=N9 model=nmos_lvt l=20n nfin=12}
N 740 -10 740 90 {lab=MID1}
N 780 20 780 60 {lab=MID2}
C {lab_pin.sym} 780 -40 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 780 -10 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 780 120 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 780 90 0 1 {name=l29 lab=VSS}
C {pfet.sym} 920 -10 0 0 {name=N10 model=pmos_lvt l=20n nfin=14}
C {nfet.sym} 920 90 0 0 {name=N11 model=nmos_lvt l=20n nfin=12}
N 900 -10 900 90 {lab=MID2}
N 940 20 940 60 {lab=MID3}
C {lab_pin.sym} 940 -40 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 940 -10 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 940 120 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 940 90 0 1 {name=l33 lab=VSS}
C {pfet.sym} 1080 -10 0 0 {name=N12 model=pmos_lvt l=20n nfin=28}
C {nfet.sym} 1080 90 0 0 {name=N13 model=nmos_lvt l=20n nfin=28}
N 1060 -10 1060 90 {lab=MID3}
N 1100 20 1100 60 {lab=CK0}
C {lab_pin.sym} 1100 -40 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1100 -10 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1100 120 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1100 90 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1100 40 0 1 {name=l38 lab=CK0}
N 620 40 740 40 {lab=MID1}
N 780 40 900 40 {lab=MID2}
N 940 40 1060 40 {lab=MID3}
C {lab_wire.sym} 680 40 0 1 {name=l39 lab=MID1}
C {lab_wire.sym} 840 40 0 1 {name=l40 lab=MID2}
C {lab_wire.sym} 1000 40 0 1 {name=l41 lab=MID3}
T {INV1 and replica, 8 fins: INV1's noise over the slow
ACIN edge set the taper's jitter, 0.22 ps at 4 fins} 540 150 0 0 0.2 0.2 {}
T {14/12 twice: thresholds raised so that the DC solution
with the input parked converges} 720 210 0 0 0.2 0.2 {}
T {28 fins: five segment-input loads, five times
the 6-fin segment output stage} 1040 150 0 0 0.2 0.2 {}
C {res.sym} 1000 -250 0 0 {name=R4 value="\{500k*res_scale\}"}
C {lab_pin.sym} 1000 -280 0 1 {name=l42 lab=MID2}
C {lab_pin.sym} 1000 -220 0 1 {name=l43 lab=ACIN}
T {500k from MID2: with the input parked each rest state holds
about 14 mV on ACIN, against 8 mV for six times its noise at
ss_hot. INV1-to-replica mismatch only sets which state is the
stronger. C1 holds ACIN at 4 GHz, where the feedback is under 1 mV} 1030 -330 0 0 0.2 0.2 {}
