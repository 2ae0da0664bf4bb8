goolip gain bench: small-signal gain of a ring stage at the balanced point

* SUPPLIES
vdd vdd 0 {vdd}
vreference reference 0 0.9
vload load 0 0.9

* OSCILLATOR WITH ITS REFERENCE AND LOADS
xreference iref reference reference_mirror
xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 clk vbn osc
cclk clk 0 40f
xslices1 tap0 tap3 load vbn slice_load
xslices2 tap1 tap4 load vbn slice_load
xslices3 tap2 tap5 load vbn slice_load

* PROBE
* The operating point of the closed ring is its balanced point. A differential current into stage 1's
* outputs drives stage 2, whose output over its input is its gain with its real loads.
iprobe tap3 tap0 dc 0 ac 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 100 1k
let gain_real = real((v(tap1) - v(tap4)) / (v(tap0) - v(tap3)))
let gain_imag = imag((v(tap1) - v(tap4)) / (v(tap0) - v(tap3)))
wrdata gain.txt gain_real gain_imag
.endc

.end
