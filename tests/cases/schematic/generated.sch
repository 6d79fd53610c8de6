v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opamp_case_mirror.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=p1 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} -80 0 0 0 {name=p2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -80 20 0 0 {name=p3 sig_type=std_logic lab=DEGEN_R}
C {devices/lab_pin.sym} 80 -20 0 1 {name=p4 sig_type=std_logic lab=DEGEN_O}
C {devices/lab_pin.sym} 80 0 0 1 {name=p5 sig_type=std_logic lab=VSS}
