goolip mc bench: oscillator frequency with process and mismatch variation at 27 C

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

* KICK
ikick 0 tap0 pwl(0 0 50n 0 55n 20n 75n 20n 80n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Ending at exactly 10 us, ngspice stopped on its last step (time step too small) in two of the 40
* samples in the HSPICE compatibility mode, so the run ends 50 ns later.
tran 1n 10.05u 0 2n
wrdata tran.txt v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) i(v.xreference.vsense) v(iref)
.endc

.end
