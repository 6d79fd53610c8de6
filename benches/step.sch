v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steps and power-up of the follower: a 1 V step each way, 0.3 V to 3.0 V steps, VDD ramps of 10 us and 10 ms with a leakage sink on the PTAT core} -440 -440 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -400 330 0 0 {name=vdd value="pwl(0 0 \{ramp\} \{vdd\})"}
C {devices/lab_pin.sym} -400 270 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 360 0 0 {name=l10 lab=0}
C {devices/vsource.sym} -220 330 0 0 {name=vinp value="pwl(0 1.65 \{steps\} 1.65 \{steps+10n\} 1.15 \{steps+15u\} 1.15 \{steps+15.01u\} 2.15 \{steps+30u\} 2.15 \{steps+30.01u\} 1.15 \{steps+45u\} 1.15 \{steps+45.01u\} 0.3 \{steps+60u\} 0.3 \{steps+60.01u\} 3.0 \{steps+75u\} 3.0 \{steps+75.01u\} 0.3 \{steps+90u\} 0.3 \{steps+90.01u\} 1.65)"}
C {devices/lab_pin.sym} -220 270 0 0 {name=p11 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -220 360 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -40 330 0 0 {name=vtrim value=1.08}
C {devices/lab_pin.sym} -40 270 0 0 {name=p13 sig_type=std_logic lab=TRIM5}
C {devices/gnd.sym} -40 360 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 140 330 0 0 {name=vmid value=1.65}
C {devices/lab_pin.sym} 140 270 0 0 {name=p15 sig_type=std_logic lab=mid}
C {devices/gnd.sym} 140 360 0 0 {name=l16 lab=0}
N 320 270 320 300 {lab=x1.xbias.ng}
T {worst-case junction leakage of the PTAT core's NG node, 10 nA} 260 400 0 0 0.25 0.25 {}
C {devices/bsource.sym} 320 330 0 0 {name=bleak VAR=I FUNC="1e-8*(1-exp(-max(v(x1.xbias.ng),0)/0.02585))"}
C {devices/lab_pin.sym} 320 270 0 0 {name=p17 sig_type=std_logic lab=x1.xbias.ng}
C {devices/gnd.sym} 320 360 0 0 {name=l18 lab=0}
C {devices/code_shown.sym} 640 -440 0 0 {name=NGSPICE only_toplevel=true
value="
.param ramp=10u steps=30u
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
set filetype=ascii
* figures that outlive each analysis
setplot const
let core_fast = 0
let slew_up_vus = 0
let slew_down_vus = 0
* stand-ins for crossings that a dead follower never makes
let up_lo = 0
let up_hi = 0
let down_hi = 0
let down_lo = 0

* fast ramp, then a 1 V step each way around 1.65 V and the full-range steps
tran 20n 135u uic
write vce_fast.raw v(x1.fl) v(x1.fr) v(x1.xfolded_cascode.ea) v(x1.xfolded_cascode.eb) v(x1.xbias.c8) v(x1.xbias.vbq) v(x1.xbias.e8)
meas tran up_lo when v(out)=1.35 rise=1 from=45u to=60u
meas tran up_hi when v(out)=1.95 rise=1 from=45u to=60u
meas tran down_hi when v(out)=1.95 fall=1 from=60u to=75u
meas tran down_lo when v(out)=1.35 fall=1 from=60u to=75u
* slew between 20 % and 80 % of the step, zero where the output never crossed
if up_hi > up_lo
  let slew_up_vus = 0.6/(up_hi - up_lo)/1e6
end
if down_lo > down_hi
  let slew_down_vus = 0.6/(down_lo - down_hi)/1e6
end
let slew_vus = min(slew_up_vus, slew_down_vus)
print slew_up_vus slew_down_vus slew_vus
let core_fast = v(x1.xbias.e8)[length(time)-1]

* slow ramp with 1.65 V in, the steps moved past the end of the run
alterparam ramp=10m
alterparam steps=1
reset
* trtol and reltol chosen by trial: with the defaults Newton fails at a snap of
* the start-up's relaxation below 1.9 V of VDD at some conditions (review J2)
option trtol=1 reltol=1e-4
tran 2u 10.2m uic
write vce_slow.raw v(x1.fl) v(x1.fr) v(x1.xfolded_cascode.ea) v(x1.xfolded_cascode.eb) v(x1.xbias.c8) v(x1.xbias.vbq) v(x1.xbias.e8)
let last = length(time) - 1
let startup_err_mv = abs(v(out)[last] - 1.65)*1000
* the core current at the end against the end of the fast run, through the PTAT resistor's voltage
let startup_core_pct = 0
if core_fast > 0
  let startup_core_pct = 100*v(x1.xbias.e8)[last]/core_fast
end
print startup_err_mv startup_core_pct
* A follower that settled on a core off its current voids the run. A dead follower
* fails the start-up row on its own figure instead.
if startup_err_mv < 10
  if abs(startup_core_pct - 100) > 2
    echo \\"startup: the follower settled, but the core carries $&startup_core_pct % of the fast run's current\\"
    let startup_void = startup_core_is_off
  end
end
.endc
"}
