v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML tail bias, replica half-circuit servoed to a fraction of VDD} -640 -480 0 0 0.3 0.3 {}
C {ipin.sym} -640 -400 0 0 {name=p4 lab=CKP}
C {ipin.sym} -640 -360 0 0 {name=p5 lab=CKN}
C {opin.sym} -640 -320 0 0 {name=p1 lab=NBIAS}
C {iopin.sym} -640 -280 0 1 {name=p2 lab=VDD}
C {iopin.sym} -640 -240 0 1 {name=p3 lab=VSS}
T {DIVIDER} -460 -300 0 0 0.25 0.25 {}
C {res.sym} -400 -200 0 0 {name=R1 value="\{44k*res_scale\}"}
C {lab_pin.sym} -400 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -170 0 1 {name=l2 lab=REF}
C {res.sym} -400 -100 0 0 {name=R2 value="\{136k*res_scale\}"}
C {lab_pin.sym} -400 -130 0 1 {name=l3 lab=REF}
C {lab_pin.sym} -400 -70 0 1 {name=l4 lab=VSS}
T {44k/136k: REF at 0.756 VDD, so the replica
drops 0.244 VDD; 3.9 uA} -620 60 0 0 0.2 0.2 {}
T {REPLICA} -210 -300 0 0 0.25 0.25 {}
C {res.sym} -150 -200 0 0 {name=R4 value="\{5.6k*res_scale\}"}
C {lab_pin.sym} -150 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -150 -170 0 1 {name=l8 lab=RLOAD}
T {5.6k: 14 x 400 ohm, one 800 ohm load
at balance seen through the 1:14 tail} -120 -250 0 0 0.2 0.2 {}
C {nfet.sym} -170 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} -150 -130 0 1 {name=l9 lab=RLOAD}
C {lab_pin.sym} -190 -100 0 0 {name=l10 lab=CMREP}
C {lab_pin.sym} -150 -70 0 1 {name=l11 lab=RTAIL}
C {lab_pin.sym} -150 -100 0 1 {name=l12 lab=VSS}
T {14 fins: current density of one half
of the 96-fin pair at balance, gate on the input
common mode so its source follows the CML tail} -120 -130 0 0 0.2 0.2 {}
C {nfet.sym} -170 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -150 -30 0 1 {name=l13 lab=RTAIL}
C {lab_pin.sym} -190 0 0 0 {name=l14 lab=NSERVO}
C {lab_pin.sym} -150 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -150 0 0 1 {name=l16 lab=VSS}
T {4 fins: 1/14 of the 56-fin tail, with
its drain near the tail node's voltage} -120 -10 0 0 0.2 0.2 {}
T {SERVO AMPLIFIER} 60 -300 0 0 0.25 0.25 {}
C {pfet.sym} 80 -200 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 100 -170 0 1 {name=l17 lab=MIRROR}
C {lab_pin.sym} 60 -200 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 100 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 100 -200 0 1 {name=l20 lab=VDD}
C {pfet.sym} 280 -200 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 300 -170 0 1 {name=l21 lab=NSERVO}
C {lab_pin.sym} 260 -200 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 300 -230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=l24 lab=VDD}
C {nfet.sym} 80 -100 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 100 -130 0 1 {name=l25 lab=MIRROR}
C {lab_pin.sym} 60 -100 0 0 {name=l26 lab=RLOAD}
C {lab_pin.sym} 100 -70 0 1 {name=l27 lab=OTAIL}
C {lab_pin.sym} 100 -100 0 1 {name=l28 lab=VSS}
C {nfet.sym} 280 -100 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 300 -130 0 1 {name=l29 lab=NSERVO}
C {lab_pin.sym} 260 -100 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 300 -70 0 1 {name=l31 lab=OTAIL}
C {lab_pin.sym} 300 -100 0 1 {name=l32 lab=VSS}
T {4 fins each: NMOS pair for the 0.5 V input
level under a PMOS mirror of the same size,
about 6 uA a side. A 16-fin pair halves the
offset but adds 4% to the current at ff, 125 C} 340 -250 0 0 0.2 0.2 {}
C {res.sym} 200 0 0 0 {name=R5 value="\{20k*res_scale\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l33 lab=OTAIL}
C {lab_pin.sym} 200 30 0 1 {name=l34 lab=VSS}
T {20k: a resistor tail leaves no zero-current
state. With NBIAS low, R4 holds RLOAD at VDD
and the amplifier drives NBIAS up.} 230 20 0 0 0.2 0.2 {}
C {capa.sym} 450 -100 0 0 {name=C1 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 450 -130 0 1 {name=l35 lab=NSERVO}
C {lab_pin.sym} 450 -70 0 1 {name=l36 lab=VSS}
T {50 fF: dominant pole at NSERVO, phase margin
over 85 degrees. Larger values slow the start-up
after a fast supply ramp (4.7 ns at 100 fF, ss_hot)} 480 -120 0 0 0.2 0.2 {}
C {res.sym} 560 -160 0 0 {name=R6 value="\{20k*res_scale\}"}
C {lab_pin.sym} 560 -190 0 1 {name=l37 lab=NSERVO}
C {lab_pin.sym} 560 -130 0 1 {name=l38 lab=NBIAS}
C {capa.sym} 660 -100 0 0 {name=C2 value="\{50f*cap_scale\}"}
C {lab_pin.sym} 660 -130 0 1 {name=l39 lab=NBIAS}
C {lab_pin.sym} 660 -70 0 1 {name=l40 lab=VSS}
T {20k, 50 fF: low-pass outside the servo loop that keeps the
amplifier's noise off the CML tail and settles in 10 ns;
200k with 200 fF filtered more but took 256 ns at power-up} 540 -40 0 0 0.2 0.2 {}
C {capa.sym} -520 -200 0 0 {name=C3 value="\{227f*cap_scale\}"}
C {lab_pin.sym} -520 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -520 -170 0 0 {name=l42 lab=REF}
C {capa.sym} -520 -100 0 0 {name=C4 value="\{73.5f*cap_scale\}"}
C {lab_pin.sym} -520 -130 0 0 {name=l43 lab=REF}
C {lab_pin.sym} -520 -70 0 0 {name=l44 lab=VSS}
T {227f/73.5f: 10 ns on each resistor, so the caps
share REF as the resistors do from the first
instant and shunt the divider's thermal noise} -720 80 0 0 0.2 0.2 {}
T {INPUT COMMON MODE} -460 160 0 0 0.25 0.25 {}
C {res.sym} -400 240 0 0 {name=R7 value="\{20k*res_scale\}"}
C {lab_pin.sym} -400 210 0 1 {name=l47 lab=CKP}
C {lab_pin.sym} -400 270 0 1 {name=l48 lab=CMREP}
C {res.sym} -300 240 0 0 {name=R8 value="\{20k*res_scale\}"}
C {lab_pin.sym} -300 210 0 1 {name=l49 lab=CKN}
C {lab_pin.sym} -300 270 0 1 {name=l50 lab=CMREP}
T {20k a side: 40k across the 100 ohm source,
0.25% of the swing. Equal, so the clock cancels on CMREP} -260 200 0 0 0.2 0.2 {}
C {capa.sym} -400 340 0 0 {name=C6 value="\{100f*cap_scale\}"}
C {lab_pin.sym} -400 310 0 1 {name=l51 lab=CMREP}
C {lab_pin.sym} -400 370 0 1 {name=l52 lab=VSS}
T {100 fF: 1 ns with the two resistors, so NBIAS settles
as fast after power-up as with a fixed tap. A pole below
1 MHz would hold the tail near 1 mA for microseconds.
Their noise barely reaches NBIAS (0.04 V/V), because the
servo holds the replica current whatever its gate does} -360 330 0 0 0.2 0.2 {}
