* common-mode range of the follower: offset and loop crossing across the handover
.include $ROOT/build/benches/nodeset.inc
.option rshunt=1e12
.nodeset v(out)={vcm}
X1 VDD 0 INP FB OUT 0 0 0 0 0 TRIM5 opamp
vinj OUT FB dc 0 ac 1
rl OUT mid 20k
cl OUT 0 50p
vdd VDD 0 {vdd}
vtrim TRIM5 0 1.08
vinp INP 0 {vcm}
vmid mid 0 1.65
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached from an operating point at 0.3 V by a sweep at the run's own corner and temperature (benches/nodeset.tcl)
* the extreme figures live in the const plot, which every analysis sees
setplot const
* loop crossing, which follows the input stage's gm, at six points
let low = 1e12
let high = 0
foreach cm 0.3 1.0 1.65 2.0 2.2 3.0
.include $ROOT/build/benches/settle_point.inc
  op
.include $ROOT/build/benches/settle_check.inc
  ac dec 10 100k 100meg
  let tv = -v(out)/v(fb)
  let mag = db(tv)
  meas ac cross when mag=0
  echo "point $cm V: crossing $&cross Hz"
  if cross < low
    let low = cross
  end
  if cross > high
    let high = cross
  end
end
let gm_step_pct = (high - low)/low*100
print gm_step_pct
* offset over the sweeps from 0.3 V down to 0.1 V and up to 3.2 V in 2 mV
* steps, the rejection worst between points 0.1 V apart
setplot const
let cmrr = 1000
foreach stop 0.1 3.2
  set cm = $stop
.include $ROOT/build/benches/settle_point.inc
  let offset = v(out) - v(inp)
  let count = length(offset)
  let gap = floor(0.1/abs(v(inp)[1] - v(inp)[0]) + 0.5)
  let step = offset[gap,count-1] - offset[0,count-1-gap]
  let rejection = 20*log10(0.1/(abs(step) + 1e-12))
  let low = minimum(rejection)
  echo "sweep to $stop V: rejection $&low dB or more"
  if low < cmrr
    let cmrr = low
  end
end
let cmrr_min_db = cmrr
print cmrr_min_db
.endc
.end
