v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} -720 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -700 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -450 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -400 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -680 -370 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -680 -340 0 0 {name=p5 lab=PTAIL}
C {devices/ipin.sym} -680 -310 0 0 {name=p6 lab=PC}
C {devices/opin.sym} 660 -480 0 0 {name=p7 lab=FL}
C {devices/opin.sym} 660 -450 0 0 {name=p8 lab=FR}
C {devices/opin.sym} 660 -420 0 0 {name=p9 lab=TA}
C {devices/opin.sym} 660 -390 0 0 {name=p10 lab=TB}
T {tail source and CM handover} -360 -380 0 0 0.3 0.3 {}
C {primitives/opamp_tail.sym} -250 -300 0 0 {name=Xtail}
C {devices/lab_pin.sym} -330 -310 0 0 {name=l11 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} -330 -290 0 0 {name=l12 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -170 -310 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -170 -290 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {primitives/opamp_cm_switch.sym} 250 -300 0 0 {name=Xcm_switch}
C {devices/lab_pin.sym} 170 -320 0 0 {name=l15 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 170 -300 0 0 {name=l16 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 170 -280 0 0 {name=l17 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 330 -320 0 1 {name=l18 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 330 -300 0 1 {name=l19 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 330 -280 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS pair} -120 -130 0 0 0.3 0.3 {}
C {primitives/opamp_input_p.sym} 0 -50 0 0 {name=Xinput_p}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l21 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l22 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l23 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l24 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l25 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {NMOS pair} -120 120 0 0 0.3 0.3 {}
C {primitives/opamp_input_n.sym} 0 200 0 0 {name=Xinput_n}
C {devices/lab_pin.sym} -80 180 0 0 {name=l27 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} -80 200 0 0 {name=l28 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} -80 220 0 0 {name=l29 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 80 180 0 1 {name=l30 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 200 0 1 {name=l31 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 80 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS tail from the switch} 140 330 0 0 0.3 0.3 {}
C {primitives/opamp_tail_n.sym} 250 400 0 0 {name=Xtail_n}
C {devices/lab_pin.sym} 170 390 0 0 {name=l33 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 170 410 0 0 {name=l34 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 330 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 410 0 1 {name=l36 sig_type=std_logic lab=VSS}
