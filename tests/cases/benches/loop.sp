* loop gain of the follower, Middlebrook double injection between OUT and INN
.include $ROOT/build/benches/nodeset.inc
.include $ROOT/build/benches/nodeset_x2.inc
.option rshunt=1e12
.nodeset v(out)={vcm} v(out2)={vcm}
* voltage injection
X1 VDD 0 INP FB OUT 0 0 0 0 0 TRIM5 opamp
vinj OUT N dc 0 ac 1
vy N FB 0
rl OUT mid 20k
cl OUT 0 50p
* current injection into a copy at the same operating point
X2 VDD 0 INP FB2 OUT2 0 0 0 0 0 TRIM5 opamp
vinj2 OUT2 N2 dc 0
iinj2 0 N2 dc 0 ac 1
vy2 N2 FB2 0
rl2 OUT2 mid 20k
cl2 OUT2 0 50p
vdd VDD 0 {vdd}
vtrim TRIM5 0 1.08
vinp INP 0 {vcm}
vmid mid 0 1.65
.control
* no transient fallback for the operating point: its 10 us result is not settled
optran 1 1 1 0 0 0
* every point is reached by continuation from tt, 27 C, 1.65 V (benches/nodeset.tcl)
* the worst figures live in the const plot, which every analysis sees
setplot const
let gain = 1000
let ugf = 1e12
let pm = 1000
foreach cm 0.3 1.65 2.1 3.0
.include $ROOT/build/benches/settle_point_x2.inc
  op
.include $ROOT/build/benches/settle_check_x2.inc
  ac dec 10 1 100meg
  let tv = -v(out)/v(fb)
  * current probe: minus the current into OUT over the current into INN
  let ti = -i(vinj2)/i(vy2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let phase = 180/pi*cph(t)
  meas ac g10 find mag at=10
  meas ac cross when mag=0
  meas ac phase_cross find phase at=cross
  let margin = 180 + phase_cross
  echo "point $cm V: gain $&g10 dB, crossing $&cross Hz, margin $&margin deg"
  if g10 < gain
    let gain = g10
  end
  if cross < ugf
    let ugf = cross
  end
  if margin < pm
    let pm = margin
  end
end
let gain_db = gain
let ugf_mhz = ugf/1e6
let pm_deg = pm
print gain_db ugf_mhz pm_deg
.endc
.end
