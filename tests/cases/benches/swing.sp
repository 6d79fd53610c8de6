* output swing of the follower with its input driven to each rail
.include $ROOT/build/benches/nodeset.inc
.option rshunt=1e12
.nodeset v(out)={vcm}
X1 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp
vdd VDD 0 {vdd}
vtrim TRIM5 0 1.08
vinp INP 0 {vcm}
rl OUT mid 20k
cl OUT 0 50p
vmid mid 0 1.65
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
.end
