v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply current of the follower: current into VDD less what OUT sources into the load} -440 -440 0 0 0.4 0.4 {}
T {gmin of 1e-15 S, itl1=1000 and itl2=200 as in the loop bench: with the defaults, the first operating point of the npn_vce_over fault failed at ff, -40 C and ff, 27 C} -440 -410 0 0 0.25 0.25 {}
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
N 260 -80 330 -80 {lab=OUT}
N 330 -80 370 -80 {lab=OUT}
N 430 -80 500 -80 {lab=LOAD}
N 500 -80 560 -80 {lab=LOAD}
N 560 -20 560 0 {lab=mid}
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
C {devices/lab_pin.sym} 330 -80 0 0 {name=p6 sig_type=std_logic lab=OUT}
C {devices/capa.sym} 260 -50 0 0 {name=cl value=50p}
C {devices/gnd.sym} 260 -20 0 0 {name=l7 lab=0}
C {devices/vsource.sym} 400 -80 3 0 {name=vload value=0}
C {devices/lab_pin.sym} 500 -80 0 0 {name=p8 sig_type=std_logic lab=LOAD}
C {devices/res.sym} 560 -50 0 0 {name=rl value=20k}
C {devices/lab_pin.sym} 560 0 0 1 {name=p9 sig_type=std_logic lab=mid}
C {devices/vsource.sym} -400 330 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -400 270 0 0 {name=p10 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 360 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -220 330 0 0 {name=vinp value="\{vcm\}"}
C {devices/lab_pin.sym} -220 270 0 0 {name=p12 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -220 360 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -40 330 0 0 {name=vtrim value=1.08}
C {devices/lab_pin.sym} -40 270 0 0 {name=p14 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -40 360 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 140 330 0 0 {name=vmid value=1.65}
C {devices/lab_pin.sym} 140 270 0 0 {name=p16 sig_type=std_logic lab=mid}
C {devices/gnd.sym} 140 360 0 0 {name=l17 lab=0}
C {devices/code_shown.sym} 720 -440 0 0 {name=NGSPICE only_toplevel=true
value="
.include $ROOT/build/benches/nodeset.inc
.option rshunt=1e12 gmin=1e-15 itl1=1000 itl2=200
.nodeset v(out)=\{vcm\}
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached from an operating point at 0.3 V by a sweep at the run's own corner and temperature (benches/nodeset.tcl)
set filetype=ascii
* the worst figure lives in the const plot, which every analysis sees
setplot const
let worst = 0
* two sweeps, down to 0.2 V and up to 3.1 V, pass every point on the way
foreach target 0.2 3.1
  set cm = $target
.include $ROOT/build/benches/settle_point.inc
  * every row is a DC solution, and check/vce.tcl reads them all
  write vce_\{$target\}.raw v(x1.fl) v(x1.fr) v(x1.xfolded_cascode.ea) v(x1.xfolded_cascode.eb) v(x1.xbias.c8) v(x1.xbias.vbq) v(x1.xbias.e8)
  let first = v(inp)[0]
  let step = v(inp)[1] - v(inp)[0]
  foreach point 0.2 0.3 1.65 2.1 3.0 3.1
    let row = floor(($point - first)/step + 0.5)
    if row >= 0
      if row < length(v(inp))
        if abs(v(inp)[$&row] - $point) > 1e-6
          echo \\"point $point V: row $&row of the sweep is not at the point\\"
          let supply_void = supply_row_is_off
        end
        let into = i(vdd)[$&row]
        let sourced = i(vload)[$&row]
        if sourced < 0
          let sourced = 0
        end
        let own = -into - sourced
        echo \\"point $point V: into VDD $&into A, sourced into the load $&sourced A, own $&own A\\"
        if own > worst
          let worst = own
        end
      end
    end
  end
end
let idd_ua = worst*1e6
print idd_ua
.endc
"}
