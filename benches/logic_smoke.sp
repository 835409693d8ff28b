logic smoke test of sar_ctrl_cosim
* No configuration or make target runs this deck yet. It is kept for the logic's self-checking testbench.
.include $ROOT/circuits/sar_ctrl_cosim.spice

.param tclk={1/2.8meg}
.param f0={100.25n+5*tclk}
.param tabort={f0+36*tclk+100n}
.csparam half={vdd/2}
.csparam tclk={tclk}
.csparam f0={f0}
.csparam tabort={(tabort+0.25n-f0)/tclk}

* STIMULUS
* clk edges cross half of vdd at 100.25 ns + n*tclk, so f0 is the fifth one,
* the third after rst falls at 1 us.
vclk clk_s 0 pulse(0 {vdd} 100n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50
cclk clk 0 10f

vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 {tabort} 0 {tabort+0.5n} {vdd}
+ {tabort+200n} {vdd} {tabort+200.5n} 0)
rrst rst_s rst 1k
crst rst 0 10f

* frame codes 1011001110, 0100110001, aborted 1111..., 1000000001
vcomp comp_s 0 pwl(0 0
+ {f0+4*tclk+50n} 0 {f0+4*tclk+50.5n} {vdd}
+ {f0+5*tclk+50n} {vdd} {f0+5*tclk+50.5n} 0
+ {f0+6*tclk+50n} 0 {f0+6*tclk+50.5n} {vdd}
+ {f0+8*tclk+50n} {vdd} {f0+8*tclk+50.5n} 0
+ {f0+10*tclk+50n} 0 {f0+10*tclk+50.5n} {vdd}
+ {f0+13*tclk+50n} {vdd} {f0+13*tclk+50.5n} 0
+ {f0+19*tclk+50n} 0 {f0+19*tclk+50.5n} {vdd}
+ {f0+20*tclk+50n} {vdd} {f0+20*tclk+50.5n} 0
+ {f0+22*tclk+50n} 0 {f0+22*tclk+50.5n} {vdd}
+ {f0+24*tclk+50n} {vdd} {f0+24*tclk+50.5n} 0
+ {f0+27*tclk+50n} 0 {f0+27*tclk+50.5n} {vdd}
+ {f0+44*tclk+50n} {vdd} {f0+44*tclk+50.5n} 0
+ {f0+52*tclk+50n} 0 {f0+52*tclk+50.5n} {vdd})
rcomp comp_s comp 1k
ccomp comp 0 10f

* LOGIC
xlogic clk rst comp trk tps drv cen settled ready valid
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ sar_ctrl_cosim

.control
save clk rst comp trk tps drv cen settled ready valid
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 1n 21.4u

let failures = 0
let trial = 0
let code = 0
let k = 0
while k < 10
  let weight = 2^k
  let trial = trial + (v(d$&k) gt half) * weight
  let code = code + (v(dout$&k) gt half) * weight
  let k = k + 1
end

* EDGES IN CLOCK PERIODS FROM F0
* tabort is the rst edge inside the third frame
compose trk_rise values 0 14 28 39
compose trk_fall values 3 17 31 42
compose tps_rise values 0 14 28 39
compose tps_fall values 2.5 16.5 30.5 41.5
compose drv_rise values 3.5 17.5 31.5 42.5
let drv_fall = drv_rise + 10
let drv_fall[2] = tabort
let cen_rise = drv_rise
let cen_fall = drv_fall
compose valid_rise values 13.5 27.5 52.5
compose valid_fall values 14.5 28.5 53.5
compose ready_rise values 0 39
let ready_fall = tabort
compose settled_rise values 2 41
let settled_fall = tabort

foreach signal trk tps drv cen valid ready settled
  foreach edge rise fall
    let expected = {$signal}_{$edge}
    let count = length(expected)
    let n = 0
    while n < count
      let occurrence = n + 1
      let at = -1
      meas tran at when v($signal)=$&half $edge=$&occurrence
      let position = (at - f0) / tclk
      if count > 1
        let expected_at = expected[n]
      else
        let expected_at = expected
      end
      echo "logic_smoke.{$signal}_{$edge}$&occurrence = $&position"
      if abs(position - expected_at) > 0.005
        let failures = failures + 1
        echo "miss: $signal $edge $&occurrence at $&position, expected $&expected_at"
      end
      let n = n + 1
    end
  end
end

* no valid from the aborted frame, no third ready
meas tran valid_aborted max v(valid) from={f0+29*tclk} to={f0+52*tclk}
meas tran ready_again min v(ready) from={f0+39*tclk+2n} to={f0+53*tclk}
if valid_aborted > 0.1 * half or ready_again < 1.9 * half
  let failures = failures + 1
  echo "miss: valid or ready after the rst pulse"
end

* TRIAL CODES
* sampled 30 ns after each falling edge 3.5T to 13.5T
compose frames values 0 14 39
compose trials values 512 768 640 704 736 720 712 716 718 719 718
+ 512 256 384 320 288 304 312 308 306 305 305
+ 512 768 640 576 544 528 520 516 514 513 513
let f = 0
while f < 3
  let k = 0
  while k < 11
    let sample_at = f0 + (frames[f] + 3.5 + k) * tclk + 30n
    let index = f * 11 + k
    let expected_trial = trials[index]
    meas tran got find trial at=$&sample_at
    echo "logic_smoke.trial$&index = $&got"
    if abs(got - expected_trial) > 0.5
      let failures = failures + 1
      echo "miss: trial $&k of frame at $&frames[f]T is $&got, expected $&expected_trial"
    end
    let k = k + 1
  end
  let f = f + 1
end

* RESULTS
compose results values 718 305 513
let f = 0
while f < 3
  let sample_at = f0 + (frames[f] + 13.5) * tclk + 30n
  let expected_code = results[f]
  meas tran got find code at=$&sample_at
  echo "logic_smoke.dout$&f = $&got"
  if abs(got - expected_code) > 0.5
    let failures = failures + 1
    echo "miss: dout is $&got, expected $&expected_code"
  end
  let f = f + 1
end

* dout holds frame 1 through frame 2 and is cleared by the rst pulse
meas tran got find code at={f0+(14+12)*tclk}
if abs(got - 718) > 0.5
  let failures = failures + 1
  echo "miss: dout not held in frame 2"
end

* RESET LEVELS
let reset_end = 1u
let abort_at = f0 + tabort * tclk
foreach signal trk tps drv cen settled ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
  meas tran high_start max v($signal) from=0 to=$&reset_end
  meas tran high_pulse max v($signal) from={$&abort_at+2n} to={$&abort_at+200n}
  if high_start > 0.1 * half or high_pulse > 0.1 * half
    let failures = failures + 1
    echo "miss: $signal not at its reset level"
  end
end

echo "logic_smoke.failures = $&failures"
.endc
.end
