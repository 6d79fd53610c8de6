v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output swing of the follower with its input driven to each rail} -440 -440 0 0 0.4 0.4 {}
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
N 180 -240 180 -80 {lab=OUT}
N -180 -240 180 -240 {lab=OUT}
N -180 -240 -180 -60 {lab=OUT}
N -180 -60 -100 -60 {lab=OUT}
N 180 -80 260 -80 {lab=OUT}
N 260 -80 360 -80 {lab=OUT}
N 360 -80 420 -80 {lab=OUT}
N 360 -20 360 0 {lab=mid}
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
C {devices/capa.sym} 260 -50 0 0 {name=cl value=50p}
C {devices/gnd.sym} 260 -20 0 0 {name=l6 lab=0}
C {devices/res.sym} 360 -50 0 0 {name=rl value=20k}
C {devices/lab_pin.sym} 360 0 0 1 {name=p7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=p8 sig_type=std_logic lab=OUT}
C {devices/vsource.sym} -400 330 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -400 270 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 360 0 0 {name=l10 lab=0}
C {devices/vsource.sym} -220 330 0 0 {name=vinp value="\{vcm\}"}
C {devices/lab_pin.sym} -220 270 0 0 {name=p11 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -220 360 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -40 330 0 0 {name=vtrim value=1.08}
C {devices/lab_pin.sym} -40 270 0 0 {name=p13 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -40 360 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 140 330 0 0 {name=vmid value=1.65}
C {devices/lab_pin.sym} 140 270 0 0 {name=p15 sig_type=std_logic lab=mid}
C {devices/gnd.sym} 140 360 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} 640 -440 0 0 {name=NGSPICE only_toplevel=true
value="
.include $ROOT/build/benches/nodeset.inc
.option rshunt=1e12
.nodeset v(out)=\{vcm\}
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached from an operating point at 0.3 V by a sweep at the run's own corner and temperature (benches/nodeset.tcl)
* each figure from the last row of the sweep that ends at the point, and check/vce.tcl reads every row
set filetype=ascii
set cm = 3.3
.include $ROOT/build/benches/settle_point.inc
write vce_high.raw v(x1.fl) v(x1.fr) v(x1.xfolded_cascode.ea) v(x1.xfolded_cascode.eb) v(x1.xbias.c8) v(x1.xbias.vbq) v(x1.xbias.e8)
let last = length(v(inp)) - 1
let voh_drop_mv = (v(vdd)[last] - v(out)[last])*1000
print voh_drop_mv
set cm = 0
.include $ROOT/build/benches/settle_point.inc
write vce_low.raw v(x1.fl) v(x1.fr) v(x1.xfolded_cascode.ea) v(x1.xfolded_cascode.eb) v(x1.xbias.c8) v(x1.xbias.vbq) v(x1.xbias.e8)
let last = length(v(inp)) - 1
let vol_mv = v(out)[last]*1000
print vol_mv
.endc
"}
