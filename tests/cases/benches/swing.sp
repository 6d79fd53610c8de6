* output swing of the follower with its input driven to each rail
.include $ROOT/benches/nodeset.inc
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
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
alterparam tnode=$temp
alterparam vcm=3.3
reset
op
let voh_drop_mv = (v(vdd) - v(out))*1000
print voh_drop_mv
alterparam vcm=0
reset
op
let vol_mv = v(out)*1000
print vol_mv
.endc
.end
