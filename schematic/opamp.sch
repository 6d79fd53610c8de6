v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ondril precision op-amp} -1160 -480 0 0 0.6 0.6 {}
C {devices/iopin.sym} -1140 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1140 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1120 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1120 -290 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -1100 -240 0 0 {name=p5 lab=OUT}
T {trim code, open until the trim DAC is added} -1160 170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1140 220 0 0 {name=p6 lab=TRIM0}
C {devices/iopin.sym} -1140 250 0 0 {name=p7 lab=TRIM1}
C {devices/iopin.sym} -1140 280 0 0 {name=p8 lab=TRIM2}
C {devices/iopin.sym} -1140 310 0 0 {name=p9 lab=TRIM3}
C {devices/iopin.sym} -1140 340 0 0 {name=p10 lab=TRIM4}
C {devices/iopin.sym} -1140 370 0 0 {name=p11 lab=TRIM5}
C {bias.sym} -700 0 0 0 {name=Xbias}
C {input_stage.sym} -200 0 0 0 {name=Xinput_stage}
C {folded_cascode.sym} 300 -10 0 0 {name=Xfolded_cascode}
C {output_stage.sym} 800 10 0 0 {name=Xoutput_stage}
N -700 -120 -700 -260 {lab=VDD}
N -700 120 -700 260 {lab=VSS}
N -200 -80 -200 -260 {lab=VDD}
N -200 80 -200 260 {lab=VSS}
N 300 -130 300 -260 {lab=VDD}
N 300 110 300 260 {lab=VSS}
N 800 -70 800 -260 {lab=VDD}
N 800 90 800 260 {lab=VSS}
N -900 -260 -700 -260 {lab=VDD}
N -700 -260 -200 -260 {lab=VDD}
N -200 -260 300 -260 {lab=VDD}
N 300 -260 800 -260 {lab=VDD}
C {devices/lab_pin.sym} -900 -260 0 0 {name=l12 sig_type=std_logic lab=VDD}
N -900 260 -700 260 {lab=VSS}
N -700 260 -200 260 {lab=VSS}
N -200 260 300 260 {lab=VSS}
N 300 260 800 260 {lab=VSS}
C {devices/lab_pin.sym} -900 260 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 -70 0 1 {name=l14 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l15 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -600 -30 0 1 {name=l16 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} -600 -10 0 1 {name=l17 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} -600 10 0 1 {name=l18 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} -600 30 0 1 {name=l19 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -600 50 0 1 {name=l20 sig_type=std_logic lab=BHD}
C {devices/lab_pin.sym} -600 70 0 1 {name=l21 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l23 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -300 10 0 0 {name=l24 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} -300 30 0 0 {name=l25 sig_type=std_logic lab=PC}
N -100 -30 200 -30 {lab=FL}
C {devices/lab_wire.sym} 50 -30 0 0 {name=l26 sig_type=std_logic lab=FL}
N -100 -10 200 -10 {lab=FR}
C {devices/lab_wire.sym} 50 -10 0 0 {name=l27 sig_type=std_logic lab=FR}
N -100 10 200 10 {lab=TA}
C {devices/lab_wire.sym} 50 10 0 0 {name=l28 sig_type=std_logic lab=TA}
N -100 30 200 30 {lab=TB}
C {devices/lab_wire.sym} 50 30 0 0 {name=l29 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l30 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l31 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l32 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 200 50 0 0 {name=l33 sig_type=std_logic lab=BHD}
C {devices/lab_pin.sym} 200 70 0 0 {name=l34 sig_type=std_logic lab=QB}
N 400 -20 700 -20 {lab=BP}
C {devices/lab_wire.sym} 550 -20 0 0 {name=l35 sig_type=std_logic lab=BP}
N 400 0 700 0 {lab=BN}
C {devices/lab_wire.sym} 550 0 0 0 {name=l36 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 700 20 0 0 {name=l37 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 700 40 0 0 {name=l38 sig_type=std_logic lab=RN}
N 900 10 1000 10 {lab=OUT}
C {devices/lab_pin.sym} 1000 10 0 1 {name=l39 sig_type=std_logic lab=OUT}
