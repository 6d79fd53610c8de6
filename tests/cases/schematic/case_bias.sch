v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -200 -60 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=VDD}
C {primitives/opamp_tail.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=p4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -80 10 0 0 {name=p5 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 80 -10 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 10 0 1 {name=p7 sig_type=std_logic lab=VDD}
