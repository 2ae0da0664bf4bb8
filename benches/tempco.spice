goolip tempco bench: ring frequency from 0 to 120 C

* SUPPLIES
* The transient starts from the operating point at full supply. From a ramp at zero the bias
* nodes (about 1 pF on vbp and vbn, charged by tens of nanoamperes) take tens of microseconds.
vdd vdd 0 {vdd}
vreference reference 0 0.9
vload load 0 0.9

* RING CORE WITH ITS REFERENCE AND TAP LOADS
xreference iref reference reference_mirror
xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 vbn ring
xload1 tap0 tap3 load vbn tap_load
xload2 tap1 tap4 load vbn tap_load
xload3 tap2 tap5 load vbn tap_load

* KICK
* kick = 1 pushes 20 nA into tap0; kick = -1 draws 20 nA out of tap1 instead.
.param kick=1
ikick 0 tap0 pwl(0 0 50n 0 55n {20n * max(kick, 0)} 75n {20n * max(kick, 0)} 80n 0)
iother tap1 0 pwl(0 0 50n 0 55n {20n * max(-kick, 0)} 75n {20n * max(-kick, 0)} 80n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TEMPERATURE SWEEP
* The post script measures each waveform, so a stopped ring gives 0 instead of a failed measure.
foreach celsius 0 20 27 40 60 80 100 120
  option temp=$celsius
  tran 1n 8u 0 1n
  wrdata tempco_{$celsius}.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) i(v.xreference.vsense) v(iref)
  destroy all
end
.endc

.end
