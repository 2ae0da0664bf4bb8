* goolip clk output inverter under load

* MODELS
.lib KIT/libs.tech/combined/sky130.lib.spice tt
.temp 27

* PARAMETERS
.param vsupply=0.9 freq=7.5meg edge=8n

* SUPPLIES
vdd_n042p042 vdd_n042p042 0 {vsupply}
vdd_n042p084 vdd_n042p084 0 {vsupply}
vdd_n042p168 vdd_n042p168 0 {vsupply}
vdd_n063p252 vdd_n063p252 0 {vsupply}

* LATCH EDGE
* One source per inverter, so that each input charge can be read on its own.
vin_n042p042 in_n042p042 0 pulse(0 {vsupply} 10n {edge} {edge} {0.5/freq-edge} {1/freq})
vin_n042p084 in_n042p084 0 pulse(0 {vsupply} 10n {edge} {edge} {0.5/freq-edge} {1/freq})
vin_n042p168 in_n042p168 0 pulse(0 {vsupply} 10n {edge} {edge} {0.5/freq-edge} {1/freq})
vin_n063p252 in_n063p252 0 pulse(0 {vsupply} 10n {edge} {edge} {0.5/freq-edge} {1/freq})

* INVERTERS
xp_n042p042 clk_n042p042 in_n042p042 vdd_n042p042 vdd_n042p042 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn_n042p042 clk_n042p042 in_n042p042 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

xp_n042p084 clk_n042p084 in_n042p084 vdd_n042p084 vdd_n042p084 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn_n042p084 clk_n042p084 in_n042p084 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

xp_n042p168 clk_n042p168 in_n042p168 vdd_n042p168 vdd_n042p168 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xn_n042p168 clk_n042p168 in_n042p168 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

xp_n063p252 clk_n063p252 in_n063p252 vdd_n063p252 vdd_n063p252 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
xn_n063p252 clk_n063p252 in_n063p252 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15

* LOADS
cload_n042p042 clk_n042p042 0 0
cload_n042p084 clk_n042p084 0 0
cload_n042p168 clk_n042p168 0 0
cload_n063p252 clk_n063p252 0 0

.control
set num_threads=1

* TIMING
let stimulus = @vin_n042p042[pulse]
let vsupply = stimulus[1]
let delay = stimulus[2]
let period = stimulus[6]
let vmid = 0.5*vsupply
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let tbegin = delay + 2*period
let tend = delay + 8*period
let tstop = tend + period
let fclk = 1/period

* LOAD SWEEP
foreach load 0 10 40 50 100
  let cvalue = $load*1e-15
  alter cload_n042p042 = $&cvalue
  alter cload_n042p084 = $&cvalue
  alter cload_n042p168 = $&cvalue
  alter cload_n063p252 = $&cvalue
  tran 0.1n $&tstop 0 0.2n

  let hand = 1e9*$load*1e-15*vsupply*fclk
  echo "c$load hand_cvf_na = $&hand"

  foreach size n042p042 n042p084 n042p168 n063p252
    set case = "c$load $size"

    * CLOCK PHASES AT VDD/2
    let highworst = 2*vsupply
    let lowworst = -vsupply
    let highsum = 0
    let cyclesum = 0
    let cycles = 0
    let firstrise = -1
    let lastrise = -1
    let cursor = tbegin
    while cursor < tend
      let trise = -1
      let tfall = -1
      let tnext = -1
      meas tran trise when v(clk_$size)=$&vmid rise=1 td=$&cursor
      if trise < 0 | trise > tend
        break
      end
      if firstrise < 0
        let firstrise = trise
      end
      meas tran tfall when v(clk_$size)=$&vmid fall=1 td=$&trise
      if tfall < 0 | tfall > tend
        break
      end
      let from = trise + 0.25*(tfall - trise)
      let to = trise + 0.75*(tfall - trise)
      meas tran highmean avg v(clk_$size) from=$&from to=$&to
      let highworst = min(highworst, highmean)
      meas tran tnext when v(clk_$size)=$&vmid rise=1 td=$&tfall
      if tnext < 0 | tnext > tend
        break
      end
      let from = tfall + 0.25*(tnext - tfall)
      let to = tfall + 0.75*(tnext - tfall)
      meas tran lowmean avg v(clk_$size) from=$&from to=$&to
      let lowworst = max(lowworst, lowmean)
      let highsum = highsum + tfall - trise
      let cyclesum = cyclesum + tnext - trise
      let cycles = cycles + 1
      let lastrise = tnext
      let cursor = tfall
    end

    * LEVELS
    * Without a full cycle there are no phases, so the window extremes are given instead.
    if cycles > 0
      let freq_mhz = 1e-6*cycles/(lastrise - firstrise)
      let duty_pct = 100*highsum/cyclesum
      echo "$case freq_mhz = $&freq_mhz"
      echo "$case duty_pct = $&duty_pct"
    else
      meas tran highworst max v(clk_$size) from=$&tbegin to=$&tend
      meas tran lowworst min v(clk_$size) from=$&tbegin to=$&tend
      echo "$case freq_mhz = none"
      echo "$case duty_pct = none"
    end
    echo "$case clk_high_v = $&highworst"
    echo "$case clk_low_v = $&lowworst"

    * SETTLED LEVELS
    let tend_high = delay + 7*period
    let tend_low = delay + 7.5*period
    meas tran high_end find v(clk_$size) at=$&tend_high
    meas tran low_end find v(clk_$size) at=$&tend_low
    echo "$case clk_high_end_v = $&high_end"
    echo "$case clk_low_end_v = $&low_end"

    * EDGES 10-90 %
    let edge_rise = -1
    let edge_fall = -1
    meas tran edge_rise trig v(clk_$size) val=$&vlow rise=1 td=$&tbegin targ v(clk_$size) val=$&vhigh rise=1 td=$&tbegin
    meas tran edge_fall trig v(clk_$size) val=$&vhigh fall=1 td=$&tbegin targ v(clk_$size) val=$&vlow fall=1 td=$&tbegin
    if edge_rise > 0 & edge_rise < 0.5*period
      let rise_ns = 1e9*edge_rise
      echo "$case clk_rise_ns = $&rise_ns"
    else
      echo "$case clk_rise_ns = none"
    end
    if edge_fall > 0 & edge_fall < 0.5*period
      let fall_ns = 1e9*edge_fall
      echo "$case clk_fall_ns = $&fall_ns"
    else
      echo "$case clk_fall_ns = none"
    end

    * SUPPLY AND INPUT CHARGE
    meas tran idd avg i(vdd_$size) from=$&tbegin to=$&tend
    let idd_na = -1e9*idd
    echo "$case idd_na = $&idd_na"
    let edge_end = tbegin + 0.5*period
    meas tran qin integ i(vin_$size) from=$&tbegin to=$&edge_end
    let cin_ff = -1e15*qin/vsupply
    echo "$case cin_ff = $&cin_ff"
  end
end
.endc

.end
