* supply current of the follower: current into VDD less what OUT sources into the load
.include $ROOT/build/benches/nodeset.inc
.option rshunt=1e12
.nodeset v(out)={vcm}
X1 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp
vdd VDD 0 {vdd}
vtrim TRIM5 0 1.08
vinp INP 0 {vcm}
vload OUT LOAD 0
rl LOAD mid 20k
cl OUT 0 50p
vmid mid 0 1.65
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached from an operating point at 0.3 V by a sweep at the run's own corner and temperature (benches/nodeset.tcl)
* the worst figure lives in the const plot, which every analysis sees
setplot const
let worst = 0
foreach cm 0.2 0.3 1.65 2.1 3.0 3.1
.include $ROOT/build/benches/settle_point.inc
  * the last row of the sweep that ends at the point, a DC solution
  let last = length(v(inp)) - 1
  let into = i(vdd)[last]
  let sourced = i(vload)[last]
  if sourced < 0
    let sourced = 0
  end
  let own = -into - sourced
  echo "point $cm V: into VDD $&into A, sourced into the load $&sourced A, own $&own A"
  if own > worst
    let worst = own
  end
end
let idd_ua = worst*1e6
print idd_ua
.endc
.end
