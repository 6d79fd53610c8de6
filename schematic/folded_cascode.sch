v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode} -720 -660 0 0 0.6 0.6 {}
C {devices/iopin.sym} -700 -580 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -550 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -500 0 0 {name=p3 lab=PT}
C {devices/ipin.sym} -680 -470 0 0 {name=p4 lab=PC}
C {devices/ipin.sym} -680 -440 0 0 {name=p5 lab=NC}
C {devices/ipin.sym} -680 -410 0 0 {name=p6 lab=FL}
C {devices/ipin.sym} -680 -380 0 0 {name=p7 lab=FR}
C {devices/ipin.sym} -680 -350 0 0 {name=p8 lab=TA}
C {devices/ipin.sym} -680 -320 0 0 {name=p9 lab=TB}
C {devices/ipin.sym} -680 -290 0 0 {name=p10 lab=BHD}
C {devices/ipin.sym} -680 -260 0 0 {name=p11 lab=QB}
C {devices/opin.sym} 660 -580 0 0 {name=p12 lab=BP}
C {devices/opin.sym} 660 -550 0 0 {name=p13 lab=BN}
T {PMOS sources} -120 -480 0 0 0.3 0.3 {}
C {primitives/opamp_top_source.sym} 0 -400 0 0 {name=Xtop_source}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l14 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l15 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} -80 -380 0 0 {name=l16 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l17 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -380 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {PMOS cascodes} -120 -280 0 0 0.3 0.3 {}
C {primitives/opamp_top_cascode.sym} 0 -200 0 0 {name=Xtop_cascode}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l20 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l21 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l23 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l24 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {NMOS cascodes} -120 -30 0 0 0.3 0.3 {}
C {primitives/opamp_nmos_cascode.sym} 0 50 0 0 {name=Xnmos_cascode}
C {devices/lab_pin.sym} -80 30 0 0 {name=l26 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} -80 50 0 0 {name=l27 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -80 70 0 0 {name=l28 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 80 30 0 1 {name=l29 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 80 50 0 1 {name=l30 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 80 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {base-current helper} 300 80 0 0 0.3 0.3 {}
C {primitives/opamp_helper.sym} 400 150 0 0 {name=Xhelper}
C {devices/lab_pin.sym} 320 140 0 0 {name=l32 sig_type=std_logic lab=BHD}
C {devices/lab_pin.sym} 320 160 0 0 {name=l33 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 480 140 0 1 {name=l34 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {npn mirror} -120 200 0 0 0.3 0.3 {}
C {primitives/opamp_npn_mirror.sym} 0 280 0 0 {name=Xnpn_mirror}
C {devices/lab_pin.sym} -80 260 0 0 {name=l36 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} -80 280 0 0 {name=l37 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} -80 300 0 0 {name=l38 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 80 260 0 1 {name=l39 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 80 280 0 1 {name=l40 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 80 300 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {emitter degeneration} -120 400 0 0 0.3 0.3 {}
C {primitives/opamp_npn_degeneration.sym} 0 480 0 0 {name=Xnpn_degeneration}
C {devices/lab_pin.sym} -80 460 0 0 {name=l42 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -80 480 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 500 0 0 {name=l44 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 80 460 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 480 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {folding-node clamps} 300 200 0 0 0.3 0.3 {}
C {primitives/opamp_fold_clamp.sym} 400 280 0 0 {name=Xclamp_a}
C {devices/lab_pin.sym} 320 270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 290 0 0 {name=l48 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 480 270 0 1 {name=l49 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 480 290 0 1 {name=l50 sig_type=std_logic lab=FL}
C {primitives/opamp_fold_clamp.sym} 400 420 0 0 {name=Xclamp_b}
C {devices/lab_pin.sym} 320 410 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 430 0 0 {name=l52 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 480 410 0 1 {name=l53 sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 480 430 0 1 {name=l54 sig_type=std_logic lab=FR}
T {helper capacitor} 600 80 0 0 0.3 0.3 {}
C {primitives/opamp_helper_cap.sym} 700 150 0 0 {name=Xhelper_cap}
C {devices/lab_pin.sym} 620 150 0 0 {name=l55 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 780 150 0 1 {name=l56 sig_type=std_logic lab=QB}
