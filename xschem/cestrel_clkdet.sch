v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CKDIV watchdog: each falling edge tops up node alive, which drains through R2} -300 -260 0 0 0.3 0.3 {}
T {1 fin: light load on CKDIV} -260 150 0 0 0.2 0.2 {}
T {sets the pump pulse width} -80 190 0 0 0.2 0.2 {}
T {3 fins: one pulse lifts alive past the threshold} 140 -150 0 0 0.2 0.2 {}
T {pumps only while CKDIV is low and the delayed copy is still low,} 140 -130 0 0 0.2 0.2 {}
T {so a clock stuck at either level never pumps} 140 -110 0 0 0.2 0.2 {}
T {R2 C2 set the time-out} 160 250 0 0 0.2 0.2 {}
T {1 fin: threshold inverter} 400 150 0 0 0.2 0.2 {}
T {2 fins: drives the logic} 560 150 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CKDIV}
C {opin.sym} 700 0 0 0 {name=p2 lab=CLKOK}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -300 220 0 1 {name=p4 lab=VSS}
N -300 0 -220 0 {lab=CKDIV}
N -220 -60 -220 60 {lab=CKDIV}
N -180 -30 -180 30 {lab=ck_inverted}
N -180 0 -100 0 {lab=ck_inverted}
C {lab_wire.sym} -140 0 0 0 {name=l1 lab=ck_inverted}
C {pfet.sym} -200 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -200 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -180 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 90 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -180 60 0 1 {name=l5 lab=VSS}
C {res.sym} -100 30 0 0 {name=R1 value="\{20k*res_scale\}"}
C {capa.sym} -100 130 0 0 {name=C1 value="\{5f*cap_scale\}"}
N -100 60 -100 100 {lab=ck_delayed}
N -100 60 0 60 {lab=ck_delayed}
N 0 60 0 -60 {lab=ck_delayed}
N 0 -60 80 -60 {lab=ck_delayed}
C {lab_wire.sym} 0 0 0 0 {name=l6 lab=ck_delayed}
C {lab_pin.sym} -100 160 0 0 {name=l7 lab=VSS}
C {pfet.sym} 100 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {pfet.sym} 100 60 0 0 {name=N4 model=pmos_lvt l=20n nfin=3}
N 120 -30 120 30 {lab=pump_mid}
C {lab_wire.sym} 120 0 0 0 {name=l24 lab=pump_mid}
C {lab_pin.sym} 120 -90 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 120 -60 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 80 60 0 0 {name=l11 lab=CKDIV}
N 120 90 120 160 {lab=alive}
N 120 160 200 160 {lab=alive}
N 200 160 300 160 {lab=alive}
N 300 160 420 160 {lab=alive}
N 420 60 420 160 {lab=alive}
C {lab_wire.sym} 160 160 0 0 {name=l12 lab=alive}
C {res.sym} 200 190 0 0 {name=R2 value="\{1.8Meg*res_scale\}"}
C {capa.sym} 300 190 0 0 {name=C2 value="\{15f*cap_scale\}"}
C {lab_pin.sym} 200 220 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 300 220 0 0 {name=l14 lab=VSS}
C {pfet.sym} 440 -60 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 440 60 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
N 420 -60 420 60 {lab=alive}
N 460 -30 460 30 {lab=alive_n}
N 460 0 580 0 {lab=alive_n}
C {lab_wire.sym} 520 0 0 0 {name=l15 lab=alive_n}
C {lab_pin.sym} 460 -90 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 460 90 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 460 60 0 1 {name=l19 lab=VSS}
C {pfet.sym} 600 -60 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 600 60 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
N 580 -60 580 60 {lab=alive_n}
N 620 -30 620 30 {lab=CLKOK}
N 620 0 700 0 {lab=CLKOK}
C {lab_pin.sym} 620 -90 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 90 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l23 lab=VSS}
