v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop gain of the follower, Middlebrook double injection between OUT and INN} -440 -440 0 0 0.4 0.4 {}
T {gmin of 1e-15 S in place of ngspice's 1e-12 S: with the default, the operating point at tt, 125 C, 1.65 V and 2.1 V does not converge from the held nodesets (review J1). itl1=1000 and itl2=200: with the folding-node clamps, the operating point of the miller_cap_third fault failed at tt, 125 C and ff, -40 C without them} -440 -410 0 0 0.25 0.25 {}
T {voltage and current injection, one after the other at the same operating point} -440 -380 0 0 0.3 0.3 {}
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
N 180 -200 280 -200 {lab=N}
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
C {devices/lab_pin.sym} -140 -60 0 0 {name=p6 sig_type=std_logic lab=FB}
C {devices/vsource.sym} 180 -150 2 0 {name=vinj value="dc 0 ac 1"}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p7 sig_type=std_logic lab=N}
C {devices/vsource.sym} 180 -250 2 0 {name=vy value=0}
C {devices/isource.sym} 280 -170 2 0 {name=iinj value="dc 0 ac 0"}
C {devices/gnd.sym} 280 -140 0 0 {name=l21 lab=0}
C {devices/capa.sym} 260 -50 0 0 {name=cl value=50p}
C {devices/gnd.sym} 260 -20 0 0 {name=l8 lab=0}
C {devices/res.sym} 360 -50 0 0 {name=rl value=20k}
C {devices/lab_pin.sym} 360 0 0 1 {name=p9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -80 0 1 {name=p10 sig_type=std_logic lab=OUT}
C {devices/vsource.sym} -400 330 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -400 270 0 0 {name=p22 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 360 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -220 330 0 0 {name=vinp value="\{vcm\}"}
C {devices/lab_pin.sym} -220 270 0 0 {name=p24 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -220 360 0 0 {name=l25 lab=0}
C {devices/vsource.sym} -40 330 0 0 {name=vtrim value=1.08}
C {devices/lab_pin.sym} -40 270 0 0 {name=p26 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -40 360 0 0 {name=l27 lab=0}
C {devices/vsource.sym} 140 330 0 0 {name=vmid value=1.65}
C {devices/lab_pin.sym} 140 270 0 0 {name=p28 sig_type=std_logic lab=mid}
C {devices/gnd.sym} 140 360 0 0 {name=l29 lab=0}
C {devices/code_shown.sym} 640 -440 0 0 {name=NGSPICE only_toplevel=true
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
* the worst figures live in the const plot, which every analysis sees
setplot const
let gain = 1000
let ugf = 1e12
let pm = 1000
set wr_vecnames
set wr_singlescale
foreach cm 0.2 0.3 1.65 2.1 3.0 3.1
.include $ROOT/build/benches/settle_point.inc
  op
.include $ROOT/build/benches/settle_check.inc
  * the held point for benches/helper_probe.tcl
  wrdata hold_$cm all
  * voltage injection
  ac dec 20 1 1g
  let tv = -v(out)/v(fb)
  set voltage_plot = $curplot
  * current injection at the same operating point: minus the current into OUT over the current into INN
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 20 1 1g
  let ti = -i(vinj)/i(vy)
  let tv = \{$voltage_plot\}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let phase = 180/pi*cph(t)
  meas ac g10 find mag at=10
  * every downward 0 dB crossing, interpolated in log frequency, with its margin wrapped into (-180, 180]
  let count = 0
  let k = 1
  while k < length(mag)
    if mag[k-1] > 0 & mag[k] <= 0
      let share = mag[k-1]/(mag[k-1] - mag[k])
      let crossing = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^share
      let margin = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
      let margin = margin - 360*ceil((margin - 180)/360)
      let count = count + 1
      if count = 1
        let cross = crossing
      end
      echo \\"point $cm V: crossing $&count at $&crossing Hz, margin $&margin deg\\"
      if margin < pm
        let pm = margin
      end
    end
    let k = k + 1
  end
  if count = 0
    echo \\"point $cm V: the loop gain never falls through 0 dB\\"
    let loop_void = loop_run_is_void
  end
  echo \\"point $cm V: gain $&g10 dB, $&count crossings, the first at $&cross Hz\\"
  if g10 < gain
    let gain = g10
  end
  if cross < ugf
    let ugf = cross
  end
end
let gain_db = gain
let ugf_mhz = ugf/1e6
let pm_deg = pm
print gain_db ugf_mhz pm_deg
.endc
"}
