v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop gain of the follower, Middlebrook double injection between OUT and INN} -440 -440 0 0 0.4 0.4 {}
T {voltage injection} -440 -380 0 0 0.3 0.3 {}
T {current injection into a copy at the same operating point} -440 320 0 0 0.3 0.3 {}
N 0 -190 0 -160 {lab=VDD}
N 0 160 0 180 {lab=0}
N -140 20 -100 20 {lab=0}
N -140 40 -100 40 {lab=0}
N -140 60 -100 60 {lab=0}
N -140 80 -100 80 {lab=0}
N -140 100 -100 100 {lab=0}
N -140 20 -140 40 {lab=0}
N -140 40 -140 60 {lab=0}
N -140 60 -140 80 {lab=0}
N -140 80 -140 100 {lab=0}
N -170 60 -140 60 {lab=0}
N 100 -80 180 -80 {lab=OUT}
N 180 -120 180 -80 {lab=OUT}
N 180 -320 180 -280 {lab=FB}
N -180 -320 180 -320 {lab=FB}
N -180 -320 -180 -60 {lab=FB}
N -180 -60 -140 -60 {lab=FB}
N -140 -60 -100 -60 {lab=FB}
N 180 -200 180 -180 {lab=N}
N 180 -220 180 -200 {lab=N}
N 180 -80 260 -80 {lab=OUT}
N 260 -80 360 -80 {lab=OUT}
N 360 -80 420 -80 {lab=OUT}
N 360 -20 360 0 {lab=mid}
N 0 510 0 540 {lab=VDD}
N 0 860 0 880 {lab=0}
N -140 720 -100 720 {lab=0}
N -140 740 -100 740 {lab=0}
N -140 760 -100 760 {lab=0}
N -140 780 -100 780 {lab=0}
N -140 800 -100 800 {lab=0}
N -140 720 -140 740 {lab=0}
N -140 740 -140 760 {lab=0}
N -140 760 -140 780 {lab=0}
N -140 780 -140 800 {lab=0}
N -170 760 -140 760 {lab=0}
N 100 620 180 620 {lab=OUT2}
N 180 580 180 620 {lab=OUT2}
N 180 380 180 420 {lab=FB2}
N -180 380 180 380 {lab=FB2}
N -180 380 -180 640 {lab=FB2}
N -180 640 -140 640 {lab=FB2}
N -140 640 -100 640 {lab=FB2}
N 180 500 180 520 {lab=N2}
N 180 480 180 500 {lab=N2}
N 180 620 260 620 {lab=OUT2}
N 260 620 360 620 {lab=OUT2}
N 360 620 420 620 {lab=OUT2}
N 360 680 360 700 {lab=mid}
N 180 500 280 500 {lab=N2}
N -400 970 -400 1000 {lab=VDD}
N -220 970 -220 1000 {lab=INP}
N -40 970 -40 1000 {lab=TRIM5}
N 140 970 140 1000 {lab=mid}
C {opamp.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 180 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -100 -100 0 0 {name=p3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 120 0 0 {name=p4 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -170 60 1 0 {name=l5 lab=0}
C {devices/lab_pin.sym} -140 -60 0 0 {name=p6 sig_type=std_logic lab=FB}
C {devices/vsource.sym} 180 -150 2 0 {name=vinj value="dc 0 ac 1"}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p7 sig_type=std_logic lab=N}
C {devices/vsource.sym} 180 -250 2 0 {name=vy value=0}
C {devices/capa.sym} 260 -50 0 0 {name=cl value=50p}
C {devices/gnd.sym} 260 -20 0 0 {name=l8 lab=0}
C {devices/res.sym} 360 -50 0 0 {name=rl value=20k}
C {devices/lab_pin.sym} 360 0 0 1 {name=p9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=p10 sig_type=std_logic lab=OUT}
C {opamp.sym} 0 700 0 0 {name=X2}
C {devices/lab_pin.sym} 0 510 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 880 0 0 {name=l12 lab=0}
C {devices/lab_pin.sym} -100 600 0 0 {name=p13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 820 0 0 {name=p14 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -170 760 1 0 {name=l15 lab=0}
C {devices/lab_pin.sym} -140 640 0 0 {name=p16 sig_type=std_logic lab=FB2}
C {devices/vsource.sym} 180 550 2 0 {name=vinj2 value="dc 0"}
C {devices/lab_pin.sym} 180 500 0 0 {name=p17 sig_type=std_logic lab=N2}
C {devices/vsource.sym} 180 450 2 0 {name=vy2 value=0}
C {devices/capa.sym} 260 650 0 0 {name=cl2 value=50p}
C {devices/gnd.sym} 260 680 0 0 {name=l18 lab=0}
C {devices/res.sym} 360 650 0 0 {name=rl2 value=20k}
C {devices/lab_pin.sym} 360 700 0 1 {name=p19 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 620 0 1 {name=p20 sig_type=std_logic lab=OUT2}
C {devices/isource.sym} 280 530 2 0 {name=iinj2 value="dc 0 ac 1"}
C {devices/gnd.sym} 280 560 0 0 {name=l21 lab=0}
C {devices/vsource.sym} -400 1030 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -400 970 0 0 {name=p22 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 1060 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -220 1030 0 0 {name=vinp value="\{vcm\}"}
C {devices/lab_pin.sym} -220 970 0 0 {name=p24 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -220 1060 0 0 {name=l25 lab=0}
C {devices/vsource.sym} -40 1030 0 0 {name=vtrim value=1.08}
C {devices/lab_pin.sym} -40 970 0 0 {name=p26 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -40 1060 0 0 {name=l27 lab=0}
C {devices/vsource.sym} 140 1030 0 0 {name=vmid value=1.65}
C {devices/lab_pin.sym} 140 970 0 0 {name=p28 sig_type=std_logic lab=mid}
C {devices/gnd.sym} 140 1060 0 0 {name=l29 lab=0}
C {devices/code_shown.sym} 640 -440 0 0 {name=NGSPICE only_toplevel=true
value="
.include $ROOT/build/benches/nodeset.inc
.include $ROOT/build/benches/nodeset_x2.inc
.option rshunt=1e12
.nodeset v(out)=\{vcm\} v(out2)=\{vcm\}
.control
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached by continuation from tt, 27 C, 1.65 V (benches/nodeset.tcl)
* the worst figures live in the const plot, which every analysis sees
setplot const
let gain = 1000
let ugf = 1e12
let pm = 1000
foreach cm 0.3 1.65 2.1 3.0
.include $ROOT/build/benches/settle_point_x2.inc
  op
.include $ROOT/build/benches/settle_check_x2.inc
  ac dec 10 1 100meg
  let tv = -v(out)/v(fb)
  * current probe: minus the current into OUT over the current into INN
  let ti = -i(vinj2)/i(vy2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let phase = 180/pi*cph(t)
  meas ac g10 find mag at=10
  meas ac cross when mag=0
  meas ac phase_cross find phase at=cross
  let margin = 180 + phase_cross
  echo \\"point $cm V: gain $&g10 dB, crossing $&cross Hz, margin $&margin deg\\"
  if g10 < gain
    let gain = g10
  end
  if cross < ugf
    let ugf = cross
  end
  if margin < pm
    let pm = margin
  end
end
let gain_db = gain
let ugf_mhz = ugf/1e6
let pm_deg = pm
print gain_db ugf_mhz pm_deg
.endc
"}
