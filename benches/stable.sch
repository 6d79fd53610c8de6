v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ringing of the follower held at five input levels, on the schematic (X1) and on the amplifier assembled from the primitives' extracted netlists (X2)} -440 -440 0 0 0.4 0.4 {}
T {input held 30 us at 0.3 V, VDD/2, 2.1 V, 2.5 V and VDD - 0.3 V, 10 ns between levels} -440 -410 0 0 0.3 0.3 {}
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
N 100 -80 180 -80 {lab=OUT1}
N 180 -240 180 -80 {lab=OUT1}
N -180 -240 180 -240 {lab=OUT1}
N -180 -240 -180 -60 {lab=OUT1}
N -180 -60 -100 -60 {lab=OUT1}
N 180 -80 260 -80 {lab=OUT1}
N 260 -80 360 -80 {lab=OUT1}
N 360 -80 420 -80 {lab=OUT1}
N 360 -20 360 0 {lab=mid}
N 800 -190 800 -160 {lab=VDD}
N 800 160 800 180 {lab=0}
N 660 20 700 20 {lab=0}
N 660 40 700 40 {lab=0}
N 660 60 700 60 {lab=0}
N 660 80 700 80 {lab=0}
N 660 100 700 100 {lab=0}
N 660 20 660 40 {lab=0}
N 660 40 660 60 {lab=0}
N 660 60 660 80 {lab=0}
N 660 80 660 100 {lab=0}
N 630 60 660 60 {lab=0}
N 900 -80 980 -80 {lab=OUT2}
N 980 -240 980 -80 {lab=OUT2}
N 620 -240 980 -240 {lab=OUT2}
N 620 -240 620 -60 {lab=OUT2}
N 620 -60 700 -60 {lab=OUT2}
N 980 -80 1060 -80 {lab=OUT2}
N 1060 -80 1160 -80 {lab=OUT2}
N 1160 -80 1220 -80 {lab=OUT2}
N 1160 -20 1160 0 {lab=mid}
N -400 270 -400 300 {lab=VDD}
N -220 270 -220 300 {lab=INP}
N -40 270 -40 300 {lab=TRIM5}
N 140 270 140 300 {lab=mid}
C {opamp.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 180 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -100 -100 0 0 {name=p3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -100 120 0 0 {name=p4 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -170 60 1 0 {name=l5 lab=0}
C {devices/capa.sym} 260 -50 0 0 {name=cl1 value=50p}
C {devices/gnd.sym} 260 -20 0 0 {name=l6 lab=0}
C {devices/res.sym} 360 -50 0 0 {name=rl1 value=20k}
C {devices/lab_pin.sym} 360 0 0 1 {name=p7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=p8 sig_type=std_logic lab=OUT1}
C {opamp_prims.sym} 800 0 0 0 {name=X2}
C {devices/lab_pin.sym} 800 -190 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 800 180 0 0 {name=l12 lab=0}
C {devices/lab_pin.sym} 700 -100 0 0 {name=p13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 700 120 0 0 {name=p14 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} 630 60 1 0 {name=l15 lab=0}
C {devices/capa.sym} 1060 -50 0 0 {name=cl2 value=50p}
C {devices/gnd.sym} 1060 -20 0 0 {name=l16 lab=0}
C {devices/res.sym} 1160 -50 0 0 {name=rl2 value=20k}
C {devices/lab_pin.sym} 1160 0 0 1 {name=p17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=p18 sig_type=std_logic lab=OUT2}
C {devices/vsource.sym} -400 330 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -400 270 0 0 {name=p21 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 360 0 0 {name=l22 lab=0}
C {devices/vsource.sym} -220 330 0 0 {name=vinp value="pwl(0 0.3 30u 0.3 30.01u \{vdd/2\} 60u \{vdd/2\} 60.01u 2.1 90u 2.1 90.01u 2.5 120u 2.5 120.01u \{vdd-0.3\})"}
C {devices/lab_pin.sym} -220 270 0 0 {name=p23 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -220 360 0 0 {name=l24 lab=0}
C {devices/vsource.sym} -40 330 0 0 {name=vtrim value=1.08}
C {devices/lab_pin.sym} -40 270 0 0 {name=p25 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -40 360 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 140 330 0 0 {name=vmid value="\{vdd/2\}"}
C {devices/lab_pin.sym} 140 270 0 0 {name=p27 sig_type=std_logic lab=mid}
C {devices/gnd.sym} 140 360 0 0 {name=l28 lab=0}
C {devices/code_shown.sym} 1440 -440 0 0 {name=NGSPICE only_toplevel=true
value="
.include $ROOT/build/schematic/opamp_prims.spice
.include $ROOT/build/benches/nodeset.inc
.include $ROOT/build/benches/nodeset_prims.inc
.option rshunt=1e12
.nodeset v(out1)=0.3 v(out2)=0.3
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* The largest step is tstep, 20 ns. Without the helper capacitor, the ring at
* 3.0 V reads 6.00 mV pp at a 10 ns step and still 5.13 mV at 20 ns.
tran 20n 150u
let end_time = time[length(time)-1]
* meas reads zero without an error from a window past the data, so a short run is voided
if end_time < 150u
  echo \\"stable: the transient ended at $&end_time s\\"
  let stable_void = transient_ended_early
end

* peak to peak over the last 10 us of each level
let pp_schematic_mv = 0
let pp_prims_mv = 0
let pp_mv = 0
foreach window 1 2 3 4 5
  let window_end = 30u*$window
  let window_start = window_end - 10u
  meas tran level_v avg v(inp) from=$&window_start to=$&window_end
  meas tran schematic_v pp v(out1) from=$&window_start to=$&window_end
  meas tran prims_v pp v(out2) from=$&window_start to=$&window_end
  let schematic_mv = 1000*schematic_v
  let prims_mv = 1000*prims_v
  echo \\"input $&level_v V: schematic $&schematic_mv mV, primitives $&prims_mv mV\\"
  if schematic_mv > pp_schematic_mv
    let pp_schematic_mv = schematic_mv
  end
  if prims_mv > pp_prims_mv
    let pp_prims_mv = prims_mv
  end
  if schematic_mv > pp_mv
    let pp_mv = schematic_mv
  end
  if prims_mv > pp_mv
    let pp_mv = prims_mv
  end
end
print pp_schematic_mv pp_prims_mv pp_mv
.endc
"}
