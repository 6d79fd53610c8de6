* ringing of the follower held at five input levels, on the schematic (X1) and on the amplifier assembled from the primitives' extracted netlists (X2)
X1 VDD 0 INP OUT1 OUT1 0 0 0 0 0 TRIM5 opamp
cl1 OUT1 0 50p
rl1 OUT1 mid 20k
X2 VDD 0 INP OUT2 OUT2 0 0 0 0 0 TRIM5 opamp_prims
cl2 OUT2 0 50p
rl2 OUT2 mid 20k
vdd VDD 0 {vdd}
vinp INP 0 pwl(0 0.3 30u 0.3 30.01u {vdd/2} 60u {vdd/2} 60.01u 2.1 90u 2.1 90.01u 2.5 120u 2.5 120.01u {vdd-0.3})
vtrim TRIM5 0 1.08
vmid mid 0 {vdd/2}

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
  echo "stable: the transient ended at $&end_time s"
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
  echo "input $&level_v V: schematic $&schematic_mv mV, primitives $&prims_mv mV"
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
.end
