* loop gain of the follower, Middlebrook double injection between OUT and INN
.include $ROOT/build/benches/nodeset.inc
* gmin of 1e-15 S in place of ngspice's 1e-12 S: with the default the operating point at tt, 125 C, 1.65 V and 2.1 V does not converge from the held nodesets (review J1). itl1=1000 and itl2=200 because the miller_cap_third fault failed its operating point at tt, 125 C and ff, -40 C without them
.option rshunt=1e12 gmin=1e-15 itl1=1000 itl2=200
.nodeset v(out)={vcm}
* voltage and current injection, one after the other at the same operating point
X1 VDD 0 INP FB OUT 0 0 0 0 0 TRIM5 opamp
vinj OUT N dc 0 ac 1
iinj 0 N dc 0 ac 0
vy N FB 0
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
* the worst figures live in the const plot, which every analysis sees
setplot const
let gain = 1000
let ugf = 1e12
let pm = 1000
set wr_vecnames
set wr_singlescale
foreach cm 0.2 0.3 1.65 2.1 3.0 3.1
.include $ROOT/build/benches/settle_point.inc
  op
.include $ROOT/build/benches/settle_check.inc
  * the held point for benches/helper_probe.tcl
  wrdata hold_$cm all
  * voltage injection
  ac dec 20 1 1g
  let tv = -v(out)/v(fb)
  set voltage_plot = $curplot
  * current injection at the same operating point: minus the current into OUT over the current into INN
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 20 1 1g
  let ti = -i(vinj)/i(vy)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let phase = 180/pi*cph(t)
  meas ac g10 find mag at=10
  * every downward 0 dB crossing, interpolated in log frequency, with its margin wrapped into (-180, 180]
  let count = 0
  let k = 1
  while k < length(mag)
    if mag[k-1] > 0 & mag[k] <= 0
      let share = mag[k-1]/(mag[k-1] - mag[k])
      let crossing = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^share
      let margin = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
      let margin = margin - 360*ceil((margin - 180)/360)
      let count = count + 1
      if count = 1
        let cross = crossing
      end
      echo "point $cm V: crossing $&count at $&crossing Hz, margin $&margin deg"
      if margin < pm
        let pm = margin
      end
    end
    let k = k + 1
  end
  if count = 0
    echo "point $cm V: the loop gain never falls through 0 dB"
    let loop_void = loop_run_is_void
  end
  echo "point $cm V: gain $&g10 dB, $&count crossings, the first at $&cross Hz"
  if g10 < gain
    let gain = g10
  end
  if cross < ugf
    let ugf = cross
  end
end
let gain_db = gain
let ugf_mhz = ugf/1e6
let pm_deg = pm
print gain_db ugf_mhz pm_deg
.endc
.end
