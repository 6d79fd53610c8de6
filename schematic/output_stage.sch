v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-AB output stage} -720 -460 0 0 0.6 0.6 {}
C {devices/iopin.sym} -700 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -300 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -680 -270 0 0 {name=p4 lab=BN}
C {devices/ipin.sym} -680 -240 0 0 {name=p5 lab=RP}
C {devices/ipin.sym} -680 -210 0 0 {name=p6 lab=RN}
C {devices/opin.sym} 560 -380 0 0 {name=p7 lab=OUT}
T {PMOS translinear loop} -420 -330 0 0 0.3 0.3 {}
C {primitives/opamp_class_ab_p.sym} -300 -250 0 0 {name=Xclass_ab_p}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l8 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} -380 -250 0 0 {name=l9 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l10 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} -220 -270 0 1 {name=l11 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -220 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {primitives/opamp_output_p.sym} 150 -250 0 0 {name=Xoutput_p}
C {devices/lab_pin.sym} 70 -270 0 0 {name=l13 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 70 -250 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 70 -230 0 0 {name=l15 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 230 -270 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 -250 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {Miller compensation} -420 -80 0 0 0.3 0.3 {}
C {primitives/opamp_nulling_res.sym} -300 0 0 0 {name=Xnulling_res}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l18 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -380 0 0 0 {name=l19 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -380 20 0 0 {name=l20 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} -220 -20 0 1 {name=l21 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -220 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {primitives/opamp_miller_cap.sym} 150 0 0 0 {name=Xmiller_cap}
C {devices/lab_pin.sym} 70 -10 0 0 {name=l23 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 70 10 0 0 {name=l24 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 230 -10 0 1 {name=l25 sig_type=std_logic lab=OUT}
T {NMOS translinear loop} -420 170 0 0 0.3 0.3 {}
C {primitives/opamp_class_ab_n.sym} -300 250 0 0 {name=Xclass_ab_n}
C {devices/lab_pin.sym} -380 230 0 0 {name=l26 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -380 250 0 0 {name=l27 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -380 270 0 0 {name=l28 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} -220 230 0 1 {name=l29 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -220 250 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {primitives/opamp_output_n.sym} 150 250 0 0 {name=Xoutput_n}
C {devices/lab_pin.sym} 70 230 0 0 {name=l31 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 70 250 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 70 270 0 0 {name=l33 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 230 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 230 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
