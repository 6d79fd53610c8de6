* input-referred noise of the follower at 1.65 V
.include $ROOT/build/benches/nodeset.inc
* reltol of 1e-4 in place of ngspice's 1e-3: with the default the operating point at tt, 125 C, 1.65 V does not converge from the held nodesets (review J1)
.option rshunt=1e12 reltol=1e-4
.nodeset v(out)={vcm}
X1 VDD 0 INP OUT OUT 0 0 0 0 0 TRIM5 opamp
vdd VDD 0 {vdd}
vtrim TRIM5 0 1.08
vinp INP 0 dc {vcm} ac 1
rl OUT mid 20k
cl OUT 0 50p
vmid mid 0 1.65
.control
* one thread, because ngspice here runs two by default whatever OMP_NUM_THREADS says
set num_threads=1
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached from an operating point at 0.3 V by a sweep at the run's own corner and temperature (benches/nodeset.tcl)
set cm = 1.65
.include $ROOT/build/benches/settle_point.inc
op
.include $ROOT/build/benches/settle_check.inc
* 0.1 to 10 Hz, integrated, times 6.6 for peak to peak
noise v(out) vinp dec 10 0.1 10
let en_pp_uv = 6.6*inoise_total*1e6
print en_pp_uv
* spot density at 10 kHz
noise v(out) vinp lin 1 10k 10k
let en_10k_nv = inoise_spectrum*1e9
print en_10k_nv
.endc
.end
