goolip compensation study: ring frequency against temperature at constant tail current

* MODELS
.lib KIT/libs.tech/combined/sky130.lib.spice tt
.include ring_cells.inc

* SUPPLY
vdd vdd 0 {vsup}

* RING A, IDEAL TAILS
* Each ring has its own replica, because vbp is a high-impedance node that picks up its ring's edges.
xreplicaa vbpa vdd replica
ireplicaa vbpa 0 {itail/4}
xringa a1p a1n a2p a2n a3p a3n ta1 ta2 ta3 vbpa vdd ring
itaila1 ta1 0 {itail}
itaila2 ta2 0 {itail}
itaila3 ta3 0 {itail}
ikicka 0 a1p pwl(0 0 5n 20n 25n 20n 30n 0)

* RING B, MIRROR TAILS FROM A CONSTANT REFERENCE
xreplicab vbpb vdd replica
ireplicab vbpb 0 {itail/4}
xringb b1p b1n b2p b2n b3p b3n tb1 tb2 tb3 vbpb vdd ring
vsenseb1 tb1 sb1 0
xmirrorb vbn sb1 tb2 tb3 mirror
ireferenceb vdd vbn {itail}
ikickb 0 b1p pwl(0 0 5n 20n 25n 20n 30n 0)

.control
set num_threads=1
set temps = ( 0 20 27 40 60 80 100 120 )
let count = 8
let freqa = vector(count)
let freqb = vector(count)
let i = 0

* TEMPERATURE SWEEP
foreach t $temps
  option temp=$t
  tran 1n 16u 0 1n

  let fa = 0
  let fb = 0
  let drifta = 0
  let driftb = 0
  unlet sa ma ea sb mb eb
  meas tran sa when v(a1p)=v(a1n) rise=1 td=10u
  meas tran ma when v(a1p)=v(a1n) rise=6 td=10u
  meas tran ea when v(a1p)=v(a1n) rise=11 td=10u
  meas tran sb when v(b1p)=v(b1n) rise=1 td=10u
  meas tran mb when v(b1p)=v(b1n) rise=6 td=10u
  meas tran eb when v(b1p)=v(b1n) rise=11 td=10u
  let fa = 10/(ea-sa)
  let fb = 10/(eb-sb)
  let drifta = 100*((ma-sa)/(ea-ma)-1)
  let driftb = 100*((mb-sb)/(eb-mb)-1)

  meas tran higha max v(a1p) from=10u to=16u
  meas tran lowa min v(a1p) from=10u to=16u
  meas tran taila min v(ta1) from=10u to=16u
  meas tran highb max v(b1p) from=10u to=16u
  meas tran lowb min v(b1p) from=10u to=16u
  meas tran tailb min v(tb1) from=10u to=16u
  meas tran currentb avg i(vsenseb1) from=10u to=16u
  meas tran biasb avg v(vbpb) from=10u to=16u

  let freqa[i] = fa
  let freqb[i] = fb
  let fam = fa/1e6
  let fbm = fb/1e6
  let swinga = 1000*(higha-lowa)
  let swingb = 1000*(highb-lowb)
  let tailam = 1000*taila
  let tailbm = 1000*tailb
  let currentbn = 1e9*currentb
  let biasbm = 1000*biasb
  echo "ideal_freq_mhz_{$t}c = $&fam"
  echo "ideal_swing_mv_{$t}c = $&swinga"
  echo "ideal_tail_min_mv_{$t}c = $&tailam"
  echo "ideal_drift_pct_{$t}c = $&drifta"
  echo "mirror_freq_mhz_{$t}c = $&fbm"
  echo "mirror_swing_mv_{$t}c = $&swingb"
  echo "mirror_tail_min_mv_{$t}c = $&tailbm"
  echo "mirror_tail_na_{$t}c = $&currentbn"
  echo "mirror_drift_pct_{$t}c = $&driftb"
  echo "mirror_vbp_mv_{$t}c = $&biasbm"
  let i = i + 1
end

* RATIOS TO 27 C AND BOX COEFFICIENT
let i = 0
foreach t $temps
  let ratioa = freqa[i]/freqa[2]
  let ratiob = freqb[i]/freqb[2]
  let hand = 300.15/($t+273.15)
  echo "ideal_ratio_{$t}c = $&ratioa"
  echo "mirror_ratio_{$t}c = $&ratiob"
  echo "hand_ratio_{$t}c = $&hand"
  let i = i + 1
end
let boxa = 1e6*(vecmax(freqa)-vecmin(freqa))/(freqa[2]*120)
let boxb = 1e6*(vecmax(freqb)-vecmin(freqb))/(freqb[2]*120)
echo "ideal_box_ppm = $&boxa"
echo "mirror_box_ppm = $&boxb"
.endc

.end
