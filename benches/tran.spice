goolip tran bench: oscillator from a supply ramp

* SUPPLIES
* The block's supply ramps in 1 us. The ring starts by itself once the replica loop has brought
* vbp in (here from the solver's own small asymmetries), and the post script reads lock_us from
* the end of the ramp to the first settled window (at most about 22 us, at fs and 0 C). The kick
* comes after that, and the other figures are read over the settled window after the kick.
vdd vdd 0 pwl(0 0 1u {vdd})
vreference reference 0 0.9
vload load 0 0.9

* OSCILLATOR WITH ITS REFERENCE AND LOADS
xreference iref reference reference_mirror
xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 clk vbn osc
cclk clk 0 40f
xslices1 tap0 tap3 load vbn slice_load
xslices2 tap1 tap4 load vbn slice_load
xslices3 tap2 tap5 load vbn slice_load

* KICK
* kick = 1 pushes 20 nA into tap0; kick = -1 draws 20 nA out of tap1 instead.
.param kick=1
ikick 0 tap0 pwl(0 0 25u 0 25.005u {20n * max(kick, 0)} 25.025u {20n * max(kick, 0)} 25.03u 0)
iother tap1 0 pwl(0 0 25u 0 25.005u {20n * max(-kick, 0)} 25.025u {20n * max(-kick, 0)} 25.03u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 32u 0 2n
wrdata tran.txt v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) i(v.xreference.vsense) v(iref)
.endc

.end
