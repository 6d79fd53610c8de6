v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {primitives/opamp_input_p.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=p1 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} -80 0 0 0 {name=p2 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} -80 20 0 0 {name=p3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 -20 0 1 {name=p4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 80 0 0 1 {name=p5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 20 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {primitives/opamp_miller_cap.sym} 0 200 0 0 {name=X2}
C {devices/lab_pin.sym} -80 190 0 0 {name=p7 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} -80 210 0 0 {name=p12 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 80 190 0 1 {name=p8 sig_type=std_logic lab=OUT}
C {case_bias.sym} 400 0 0 0 {name=X3}
C {devices/lab_pin.sym} 320 -10 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 10 0 0 {name=p10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 -10 0 1 {name=p11 sig_type=std_logic lab=TAIL}
C {devices/code_shown.sym} 300 150 0 0 {name=NGSPICE only_toplevel=true
value="
.control
op
.endc
"}
