* common-mode range of the follower: offset and loop crossing across the handover
.include $ROOT/benches/nodeset.inc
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
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
alterparam tnode=$temp
* loop crossing, which follows the input stage's gm, at six points
let low = 1e12
let high = 0
foreach cm 0.3 1.0 1.65 2.0 2.2 3.0
  alterparam vcm=$cm
  reset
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
* offset from 0.1 V to 3.2 V, the rejection worst between neighbouring points
alterparam vcm=0.1
reset
dc vinp 0.1 3.2 0.1
let offset = v(out) - v(inp)
let count = length(offset)
let step = offset[1,count-1] - offset[0,count-2]
let rejection = 20*log10(0.1/(abs(step) + 1e-12))
let cmrr_min_db = minimum(rejection)
print cmrr_min_db
.endc
.end
