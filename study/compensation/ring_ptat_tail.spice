goolip compensation study: tail current law that holds the ring frequency flat

* MODELS
.lib KIT/libs.tech/combined/sky130.lib.spice tt
.include ring_cells.inc

* SUPPLY AND LOAD BIAS
* The replica sink is scaled with the reference in every run, as a mirror output would be, so that k stays 1.5.
vdd vdd 0 {vsup}
xreplica vbp vdd replica
ireplica vbp 0 {itail/4}

* RING WITH MIRROR TAILS
xring o1p o1n o2p o2n o3p o3n t1 t2 t3 vbp vdd ring
vsense t1 s1 0
xmirror vbn s1 t2 t3 mirror
ireference vdd vbn {itail}
ikick 0 o1p pwl(0 0 5n 20n 25n 20n 30n 0)

.control
set num_threads=1
set temps = ( 0 20 27 40 60 80 100 120 )
let count = 8
let scaleptat = vector(count)
let freqptat = vector(count)
let scaleflat = vector(count)
let currentflat = vector(count)
let target = 0
let sa = 0
let fa = 0
let sb = 0
let fb = 0
let sc = 0
let step = 1
let i = 0

* REFERENCE PROPORTIONAL TO ABSOLUTE TEMPERATURE
foreach t $temps
  option temp=$t
  let scale = ($t+273.15)/300.15
  let reference = 100e-9*scale
  let replica = reference/4
  alter ireference = $&reference
  alter ireplica = $&replica
  tran 1n 16u 0 1n
  let f = 0
  unlet first last
  meas tran first when v(o1p)=v(o1n) rise=1 td=10u
  meas tran last when v(o1p)=v(o1n) rise=11 td=10u
  let f = 10/(last-first)
  let scaleptat[i] = scale
  let freqptat[i] = f
  let fm = f/1e6
  echo "ptat_freq_mhz_{$t}c = $&fm"
  let i = i + 1
end
let i = 0
foreach t $temps
  let ratio = freqptat[i]/freqptat[2]
  echo "ptat_ratio_{$t}c = $&ratio"
  let i = i + 1
end
let box = 1e6*(vecmax(freqptat)-vecmin(freqptat))/(freqptat[2]*120)
echo "ptat_box_ppm = $&box"

* REFERENCE THAT HOLDS F AT ITS 27 C VALUE
* Secant steps on log(f) against log(scale), started from the PTAT point, three steps and a check run.
* The loop state lives in the const plot because every tran opens a new plot.
let target = freqptat[2]
let i = 0
foreach t $temps
  option temp=$t
  let sa = scaleptat[i]
  let fa = freqptat[i]
  let sb = sa*target/fa
  repeat 4
    let reference = 100e-9*sb
    let replica = reference/4
    alter ireference = $&reference
    alter ireplica = $&replica
    tran 1n 16u 0 1n
    let fb = 0
    unlet first last
    meas tran first when v(o1p)=v(o1n) rise=1 td=10u
    meas tran last when v(o1p)=v(o1n) rise=11 td=10u
    let fb = 10/(last-first)
    meas tran tailcurrent avg i(vsense) from=10u to=16u
    let step = 1
    if abs(ln(fb/fa)) > 1e-6
      let step = ln(sb/sa)/ln(fb/fa)
    end
    let sc = exp(ln(sb)+ln(target/fb)*step)
    let sa = sb
    let fa = fb
    let sb = sc
  end
  let scaleflat[i] = sa
  let currentflat[i] = tailcurrent
  let error = 100*(fa/target-1)
  let tailn = 1e9*tailcurrent
  echo "flat_scale_{$t}c = $&sa"
  echo "flat_tail_na_{$t}c = $&tailn"
  echo "flat_error_pct_{$t}c = $&error"
  let i = i + 1
end
let scaleratio = scaleflat[7]/scaleflat[0]
let currentratio = currentflat[7]/currentflat[0]
let handratio = 393.15/273.15
echo "flat_reference_ratio = $&scaleratio"
echo "flat_tail_ratio = $&currentratio"
echo "hand_tail_ratio = $&handratio"
.endc

.end
