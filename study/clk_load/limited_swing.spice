* goolip clk with limited swing against the vdd/2 rows

* PARAMETERS
.param vsupply=0.9 freq=7.5meg edge=8n

* CLOCKS
* Both swing 0.3 to 0.6 V around vdd/2, as from a buffer that never reaches the rails.
vsupply vdd 0 {vsupply}
vpulse clk_pulse 0 pulse(0.3 0.6 10n {edge} {edge} {0.5/freq-edge} {1/freq})
vsine clk_sine 0 sin(0.45 0.15 {freq} 10n)

.control
set num_threads=1

* TIMING
let stimulus = @vpulse[pulse]
let vsupply = @vsupply[dc]
let delay = stimulus[2]
let period = stimulus[6]
let vmid = 0.5*vsupply
let tbegin = delay + 2*period
let tend = delay + 8*period
let tstop = tend + period
tran 0.1n $&tstop 0 0.5n

foreach node clk_pulse clk_sine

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
    meas tran trise when v($node)=$&vmid rise=1 td=$&cursor
    if trise < 0 | trise > tend
      break
    end
    if firstrise < 0
      let firstrise = trise
    end
    meas tran tfall when v($node)=$&vmid fall=1 td=$&trise
    if tfall < 0 | tfall > tend
      break
    end
    let from = trise + 0.25*(tfall - trise)
    let to = trise + 0.75*(tfall - trise)
    meas tran highmean avg v($node) from=$&from to=$&to
    let highworst = min(highworst, highmean)
    meas tran tnext when v($node)=$&vmid rise=1 td=$&tfall
    if tnext < 0 | tnext > tend
      break
    end
    let from = tfall + 0.25*(tnext - tfall)
    let to = tfall + 0.75*(tnext - tfall)
    meas tran lowmean avg v($node) from=$&from to=$&to
    let lowworst = max(lowworst, lowmean)
    let highsum = highsum + tfall - trise
    let cyclesum = cyclesum + tnext - trise
    let cycles = cycles + 1
    let lastrise = tnext
    let cursor = tfall
  end

  * FIGURES
  let freq_mhz = 1e-6*cycles/(lastrise - firstrise)
  let duty_pct = 100*highsum/cyclesum
  echo "$node freq_mhz = $&freq_mhz"
  echo "$node duty_pct = $&duty_pct"
  echo "$node clk_high_v = $&highworst"
  echo "$node clk_low_v = $&lowworst"

  * ROWS
  if freq_mhz >= 5 & freq_mhz <= 10
    echo "$node freq_tt_row = pass"
  else
    echo "$node freq_tt_row = fail"
  end
  if duty_pct >= 40 & duty_pct <= 60
    echo "$node duty_cycle_row = pass"
  else
    echo "$node duty_cycle_row = fail"
  end
  if highworst >= 0.9*vsupply
    echo "$node clk_high_row = pass"
  else
    echo "$node clk_high_row = fail"
  end
  if lowworst <= 0.1*vsupply
    echo "$node clk_low_row = pass"
  else
    echo "$node clk_low_row = fail"
  end
end
.endc

.end
