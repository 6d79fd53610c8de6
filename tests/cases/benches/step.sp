* steps and power-up of the follower: a 1 V step each way, 0.3 V to 3.0 V steps, VDD ramps of 10 us and 10 ms with a leakage sink on the PTAT core
X1 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp
cl OUT 0 50p
rl OUT mid 20k
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vinp INP 0 pwl(0 1.65 {steps} 1.65 {steps+10n} 1.15 {steps+15u} 1.15 {steps+15.01u} 2.15 {steps+30u} 2.15 {steps+30.01u} 1.15 {steps+45u} 1.15 {steps+45.01u} 0.3 {steps+60u} 0.3 {steps+60.01u} 3.0 {steps+75u} 3.0 {steps+75.01u} 0.3 {steps+90u} 0.3 {steps+90.01u} 1.65)
vtrim TRIM5 0 1.08
vmid mid 0 1.65
bleak x1.xbias.ng 0 I = 1e-8*(1-exp(-max(v(x1.xbias.ng),0)/0.02585)) m=1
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
    echo "startup: the follower settled, but the core carries $&startup_core_pct % of the fast run's current"
    let startup_void = startup_core_is_off
  end
end
.endc
.end
