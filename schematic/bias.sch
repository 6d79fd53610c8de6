v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -520 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -450 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -480 -380 0 0 {name=p3 lab=PT}
C {devices/opin.sym} -480 -350 0 0 {name=p4 lab=PC}
C {devices/opin.sym} -480 -320 0 0 {name=p5 lab=NC}
C {devices/opin.sym} -480 -290 0 0 {name=p6 lab=PTAIL}
C {devices/opin.sym} -480 -260 0 0 {name=p7 lab=RP}
C {devices/opin.sym} -480 -230 0 0 {name=p8 lab=RN}
C {devices/opin.sym} -480 -200 0 0 {name=p9 lab=BHD}
C {devices/opin.sym} -480 -170 0 0 {name=p10 lab=QB}
T {PTAT core} -100 -420 0 0 0.3 0.3 {}
C {primitives/opamp_ptat_mirror.sym} 0 -300 0 0 {name=Xptat_mirror}
C {devices/lab_pin.sym} -80 -310 0 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -80 -290 0 0 {name=l12 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 80 -310 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -290 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {primitives/opamp_ptat_cascode.sym} 0 -100 0 0 {name=Xptat_cascode}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l15 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l16 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l17 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 80 -120 0 1 {name=l18 sig_type=std_logic lab=VBQ}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l19 sig_type=std_logic lab=C8}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {primitives/opamp_ptat_npn.sym} 0 100 0 0 {name=Xptat_npn}
C {devices/lab_pin.sym} -80 80 0 0 {name=l21 sig_type=std_logic lab=C8}
C {devices/lab_pin.sym} -80 100 0 0 {name=l22 sig_type=std_logic lab=VBQ}
C {devices/lab_pin.sym} -80 120 0 0 {name=l23 sig_type=std_logic lab=VBQ}
C {devices/lab_pin.sym} 80 80 0 1 {name=l24 sig_type=std_logic lab=E8}
C {devices/lab_pin.sym} 80 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {primitives/opamp_ptat_resistor.sym} 0 300 0 0 {name=Xptat_resistor}
C {devices/lab_pin.sym} -80 290 0 0 {name=l27 sig_type=std_logic lab=E8}
C {devices/lab_pin.sym} -80 310 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 290 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {start-up} 220 -420 0 0 0.3 0.3 {}
C {primitives/opamp_startup_trickle.sym} 320 -300 0 0 {name=Xstartup_trickle}
C {devices/lab_pin.sym} 240 -310 0 0 {name=l30 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 240 -290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -310 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {primitives/opamp_startup_detector.sym} 320 100 0 0 {name=Xstartup_detector}
C {devices/lab_pin.sym} 240 90 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 240 110 0 0 {name=l35 sig_type=std_logic lab=VBQ}
C {devices/lab_pin.sym} 400 90 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 110 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {primitives/opamp_startup_injector.sym} 320 300 0 0 {name=Xstartup_injector}
C {devices/lab_pin.sym} 240 290 0 0 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 240 310 0 0 {name=l39 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 400 290 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 310 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {NMOS PTAT reference} 540 -420 0 0 0.3 0.3 {}
C {primitives/opamp_bias_n_feed.sym} 640 -300 0 0 {name=Xbias_n_feed}
C {devices/lab_pin.sym} 560 -310 0 0 {name=l42 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 560 -290 0 0 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {primitives/opamp_bias_n.sym} 640 300 0 0 {name=Xbias_n}
C {devices/lab_pin.sym} 560 290 0 0 {name=l46 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 560 310 0 0 {name=l47 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 720 290 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 310 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {primitives/opamp_top_bias.sym} 960 -300 0 0 {name=Xtop_bias}
C {devices/lab_pin.sym} 880 -310 0 0 {name=l50 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 880 -290 0 0 {name=l51 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1040 -310 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -290 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {primitives/opamp_top_reference.sym} 960 100 0 0 {name=Xtop_reference}
C {devices/lab_pin.sym} 880 90 0 0 {name=l54 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 880 110 0 0 {name=l55 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {primitives/opamp_tail_reference.sym} 960 300 0 0 {name=Xtail_reference}
C {devices/lab_pin.sym} 880 290 0 0 {name=l58 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 880 310 0 0 {name=l59 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {base-current helper} 1180 -420 0 0 0.3 0.3 {}
C {primitives/opamp_helper_limit.sym} 1280 -300 0 0 {name=Xhelper_limit}
C {devices/lab_pin.sym} 1200 -310 0 0 {name=l62 sig_type=std_logic lab=BHD}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l63 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1360 -310 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -290 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {primitives/opamp_helper_sink.sym} 1280 300 0 0 {name=Xhelper_sink}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l67 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1360 290 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 310 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {NMOS cascode gate} 1500 -420 0 0 0.3 0.3 {}
C {primitives/opamp_ncas_feed.sym} 1600 -300 0 0 {name=Xncas_feed}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l70 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1520 -290 0 0 {name=l71 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1680 -310 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {primitives/opamp_ncas_shift.sym} 1600 100 0 0 {name=Xncas_shift}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l74 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l75 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1680 90 0 1 {name=l76 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {primitives/opamp_ncas_replica.sym} 1600 300 0 0 {name=Xncas_replica}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l78 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1520 310 0 0 {name=l79 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 310 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {PMOS cascode gate} 1820 -420 0 0 0.3 0.3 {}
C {primitives/opamp_pcas_replica.sym} 1920 -300 0 0 {name=Xpcas_replica}
C {devices/lab_pin.sym} 1840 -310 0 0 {name=l82 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1840 -290 0 0 {name=l83 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2000 -310 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 -290 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {primitives/opamp_pcas_shift.sym} 1920 -100 0 0 {name=Xpcas_shift}
C {devices/lab_pin.sym} 1840 -110 0 0 {name=l86 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1840 -90 0 0 {name=l87 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2000 -110 0 1 {name=l88 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2000 -90 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {primitives/opamp_pcas_sink.sym} 1920 300 0 0 {name=Xpcas_sink}
C {devices/lab_pin.sym} 1840 290 0 0 {name=l90 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1840 310 0 0 {name=l91 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 310 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {flat reference} 2140 -420 0 0 0.3 0.3 {}
C {primitives/opamp_flat_p.sym} 2240 -300 0 0 {name=Xflat_p}
C {devices/lab_pin.sym} 2160 -310 0 0 {name=l94 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2160 -290 0 0 {name=l95 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -290 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {primitives/opamp_flat_follower.sym} 2240 -100 0 0 {name=Xflat_follower}
C {devices/lab_pin.sym} 2160 -110 0 0 {name=l98 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2160 -90 0 0 {name=l99 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2320 -110 0 1 {name=l100 sig_type=std_logic lab=FV}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {primitives/opamp_flat_resistor.sym} 2240 100 0 0 {name=Xflat_resistor}
C {devices/lab_pin.sym} 2160 90 0 0 {name=l102 sig_type=std_logic lab=FV}
C {devices/lab_pin.sym} 2160 110 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 90 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {primitives/opamp_flat_ptat.sym} 2240 300 0 0 {name=Xflat_ptat}
C {devices/lab_pin.sym} 2160 290 0 0 {name=l105 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2160 310 0 0 {name=l106 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 310 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {primitives/opamp_flat_n_feed.sym} 2560 -300 0 0 {name=Xflat_n_feed}
C {devices/lab_pin.sym} 2480 -310 0 0 {name=l109 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2480 -290 0 0 {name=l110 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2640 -310 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 -290 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {primitives/opamp_flat_n.sym} 2560 300 0 0 {name=Xflat_n}
C {devices/lab_pin.sym} 2480 290 0 0 {name=l113 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2480 310 0 0 {name=l114 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2640 290 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 310 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {class-AB replica currents} 2780 -420 0 0 0.3 0.3 {}
C {primitives/opamp_replica_source_ptat.sym} 2880 -300 0 0 {name=Xreplica_source_ptat}
C {devices/lab_pin.sym} 2800 -310 0 0 {name=l117 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2800 -290 0 0 {name=l118 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2960 -310 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 -290 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {primitives/opamp_replica_source_flat.sym} 2880 -100 0 0 {name=Xreplica_source_flat}
C {devices/lab_pin.sym} 2800 -110 0 0 {name=l121 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2800 -90 0 0 {name=l122 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2960 -110 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 -90 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {primitives/opamp_replica_sink_ptat.sym} 2880 100 0 0 {name=Xreplica_sink_ptat}
C {devices/lab_pin.sym} 2800 90 0 0 {name=l125 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2800 110 0 0 {name=l126 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2960 90 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 110 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {primitives/opamp_replica_sink_flat.sym} 2880 300 0 0 {name=Xreplica_sink_flat}
C {devices/lab_pin.sym} 2800 290 0 0 {name=l129 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2800 310 0 0 {name=l130 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 310 0 1 {name=l132 sig_type=std_logic lab=VSS}
