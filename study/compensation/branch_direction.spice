goolip compensation study: which way the bias branch moves the tail current

* MODELS
.lib KIT/libs.tech/combined/sky130.lib.spice tt

* SUPPLY
vdd vdd 0 0.9

* PLANNED BRANCH
* MI1 has no bias source of its own yet, so it gets a fixed 5 nA out of nref here.
* MI2 is short and MI1 long, so MI2's threshold falls faster than MI1's gate-source voltage as T rises.
ireferencep vdd nrefp 150n
ifeedp nrefp gp 5n
vofsp1 gp gp1 0
xmi1p gp gp1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=10
vsharep nrefp dp2 0
vofsp2 gp gp2 0
xmi2p dp2 gp2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
vofsp3 nrefp gp3 0
xmi3p nrefp gp3 mp 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2
vmirrorp mp sp 0
vofspm sp gpm 0
xmm1p_1 sp gpm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
xmm1p_2 sp gpm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

* REARRANGED BRANCH, SKETCH
* MI1 and MI2 form one long diode (common gate, 0.42/40) across nref, beside the MI3 and MM1 stack.
* nref is two gate-source drops, which fall with T faster than the long diode's one drop, so its share falls.
ireferencer vdd nrefr 150n
vsharer nrefr dr1 0
vofsr1 dr1 gr1 0
xmi1r dr1 gr1 sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xmi2r sr gr1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
vofsr3 nrefr gr3 0
xmi3r nrefr gr3 mr 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
vmirrorr mr srm 0
vofsrm srm grm 0
xmm1r_1 srm grm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
xmm1r_2 srm grm 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4

.control
set num_threads=1
set offsets = ( vofsp1 vofsp2 vofsp3 vofspm vofsr1 vofsr3 vofsrm )
let basep = 0
let baser = 0
let k = 0
let sump = 0
let sumr = 0

* PELGROM SIGMA PER DEVICE
* Gate areas in um2 and the kit's matching constants in mV um (sw_mm_vth0), in the order of the offsets.
compose areas values 10 0.5 10 16 16.8 8 16
compose avts values 5.456 5.456 5.456 5.456 3.356 5.456 5.456
let sigmas = avts/sqrt(areas)

* SHARES, MIRROR INPUT AND NREF HEADROOM
foreach t 0 27 120
  option temp=$t
  op
  let sharep = 100*i(vsharep)/150e-9
  let mirrorp = 1e9*i(vmirrorp)
  let headp = 0.9-v(nrefp)
  let sharer = 100*i(vsharer)/150e-9
  let mirrorr = 1e9*i(vmirrorr)
  let headr = 0.9-v(nrefr)
  echo "planned_share_pct_{$t}c = $&sharep"
  echo "planned_mirror_na_{$t}c = $&mirrorp"
  echo "planned_headroom_v_{$t}c = $&headp"
  echo "sketch_share_pct_{$t}c = $&sharer"
  echo "sketch_mirror_na_{$t}c = $&mirrorr"
  echo "sketch_headroom_v_{$t}c = $&headr"

* THRESHOLD SENSITIVITY
* A 1 mV gate offset stands in for a 1 mV threshold shift, so each line is d(ln I_MM1)/dVt in percent per mV.
* Each offset source sits in one branch only, so the other branch's slope is zero and the sum is the slope.
  let basep = i(vmirrorp)
  let baser = i(vmirrorr)
  let k = 0
  let sump = 0
  let sumr = 0
  foreach source $offsets
    alter $source dc = 1e-3
    op
    let slopep = 100*(i(vmirrorp)/basep-1)
    let sloper = 100*(i(vmirrorr)/baser-1)
    let slope = slopep+sloper
    echo "slope_{$source}_pct_per_mv_{$t}c = $&slope"
    let sump = sump+(slopep*sigmas[k])^2
    let sumr = sumr+(sloper*sigmas[k])^2
    alter $source dc = 0
    let k = k+1
  end
  let sigmap = sqrt(sump)
  let sigmar = sqrt(sumr)
  echo "planned_mirror_sigma_pct_{$t}c = $&sigmap"
  echo "sketch_mirror_sigma_pct_{$t}c = $&sigmar"
end
.endc

.end
