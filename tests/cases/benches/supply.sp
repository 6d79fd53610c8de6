* supply current of the follower: current into VDD less what OUT sources into the load
.include $ROOT/build/benches/nodeset.inc
* gmin 1e-15 S, itl1=1000 and itl2=200 as in the loop bench, because the npn_vce_over fault failed its first operating point at ff, -40 C and ff, 27 C with the defaults
.option rshunt=1e12 gmin=1e-15 itl1=1000 itl2=200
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
set filetype=ascii
* the worst figure lives in the const plot, which every analysis sees
setplot const
let worst = 0
* two sweeps, down to 0.2 V and up to 3.1 V, pass every point on the way
foreach target 0.2 3.1
  set cm = $target
.include $ROOT/build/benches/settle_point.inc
  * every row is a DC solution, and check/vce.tcl reads them all
  write vce_{$target}.raw v(x1.fl) v(x1.fr) v(x1.xfolded_cascode.ea) v(x1.xfolded_cascode.eb) v(x1.xbias.c8) v(x1.xbias.vbq) v(x1.xbias.e8)
  let first = v(inp)[0]
  let step = v(inp)[1] - v(inp)[0]
  foreach point 0.2 0.3 1.65 2.1 3.0 3.1
    let row = floor(($point - first)/step + 0.5)
    if row >= 0
      if row < length(v(inp))
        if abs(v(inp)[$&row] - $point) > 1e-6
          echo "point $point V: row $&row of the sweep is not at the point"
          let supply_void = supply_row_is_off
        end
        let into = i(vdd)[$&row]
        let sourced = i(vload)[$&row]
        if sourced < 0
          let sourced = 0
        end
        let own = -into - sourced
        echo "point $point V: into VDD $&into A, sourced into the load $&sourced A, own $&own A"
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
.end
