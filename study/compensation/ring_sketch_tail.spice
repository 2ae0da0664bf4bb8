goolip compensation study: ring frequency with tails fed from the sketched branch

* MODELS
.lib KIT/libs.tech/combined/sky130.lib.spice tt
.include ring_cells.inc

* SKETCHED BRANCH
* Same devices as the sketch in branch_direction.spice.
vdd vdd 0 {vsup}
ireferencer vdd nrefr 150n
xmi1r nrefr nrefr sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xmi2r sr nrefr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xmi3r nrefr nrefr mr 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
vmirrorr mr srm 0
xmm1r_1 srm srm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
xmm1r_2 srm srm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* MIRROR GAIN
* The ideal copies scale MM1's current so that I_T is 100 nA at 27 C (74.49 nA into MM1 there).
.param gain=1.3425
freference vdd vbn vmirrorr {gain}
freplica vbp 0 vmirrorr {gain/4}

* RING WITH MIRROR TAILS
xreplica vbp vdd replica
xring o1p o1n o2p o2n o3p o3n t1 t2 t3 vbp vdd ring
vsense t1 s1 0
xmirror vbn s1 t2 t3 mirror
ikick 0 o1p pwl(0 0 5n 20n 25n 20n 30n 0)

.control
set num_threads=1
set temps = ( 0 20 27 40 60 80 100 120 )
let count = 8
let freq = vector(count)
let i = 0

* TEMPERATURE SWEEP
foreach t $temps
  option temp=$t
  tran 1n 16u 0 1n
  let f = 0
  unlet first last
  meas tran first when v(o1p)=v(o1n) rise=1 td=10u
  meas tran last when v(o1p)=v(o1n) rise=11 td=10u
  let f = 10/(last-first)
  meas tran tailcurrent avg i(vsense) from=10u to=16u
  let freq[i] = f
  let fm = f/1e6
  let tailn = 1e9*tailcurrent
  echo "sketch_freq_mhz_{$t}c = $&fm"
  echo "sketch_tail_na_{$t}c = $&tailn"
  let i = i + 1
end

* RATIOS TO 27 C AND BOX COEFFICIENT
let i = 0
foreach t $temps
  let ratio = freq[i]/freq[2]
  echo "sketch_ratio_{$t}c = $&ratio"
  let i = i + 1
end
let box = 1e6*(vecmax(freq)-vecmin(freq))/(freq[2]*120)
echo "sketch_box_ppm = $&box"
.endc

.end
