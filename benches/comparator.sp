comparator block bench

.param per=357.142857n
.param tstart=100n
.param tramp0={tstart+2*per}
.param tramp1={tstart+62*per}
.param tpd={tstart+69*per}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vhost host 0 {vdd}

* BIAS STAND-IN
* one tail unit as a 1 uA diode, pulled to VDD in power-down
xbiasdiode vbp vbp host host sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xbiasclamp vbp en host host sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
ibias vbp 0 pwl(0 1u {tpd} 1u {tpd+1n} 0)

* POWER-DOWN CONTROL
ven ensource 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
ren ensource en 100

* CLOCK
* 69 pulses, then held low for power-down
vclock clocksource 0 pulse(0 {vdd} {tstart} 0.5n 0.5n 177.5n {per} 69)
rclock clocksource clk 50

* INPUTS
* differential command in volts: settle, slow ramp over 60 cycles, then large steps
* steps land at falling clock edges, as the DAC switches
vcm cm 0 0.45
vdiff diff 0 pwl(
+ 0 -3m {tramp0} -3m {tramp1} 3m
+ {tstart+62*per+178.5n} 3m {tstart+62*per+179.5n} -0.84
+ {tstart+63*per+178.5n} -0.84 {tstart+63*per+179.5n} 0.84
+ {tstart+64*per+178.5n} 0.84 {tstart+64*per+179.5n} -0.84
+ {tstart+65*per+178.5n} -0.84 {tstart+65*per+179.5n} 0.1m
+ {tstart+66*per+178.5n} 0.1m {tstart+66*per+179.5n} 0.84
+ {tstart+67*per+178.5n} 0.84 {tstart+67*per+179.5n} -0.1m
+ {tstart+68*per+178.5n} -0.1m {tstart+68*per+179.5n} 0 )
einp inpsource cm diff 0 0.5
einn innsource cm diff 0 -0.5
rinp inpsource inp 1k
rinn innsource inn 1k
ctopp inp 0 5.5p
ctopn inn 0 5.5p

* DEVICE UNDER TEST
xpre inp inn prep pren vbp en vdd 0 sar_preamp
xlatch prep pren clk comp vdd 0 sar_latch
cload comp 0 15f

.save v(comp) v(clk) v(prep) v(pren) v(xpre.tail) v(vdd) v(inp) v(inn) i(vsupply)

.control
* DC GAIN AND HEADROOM
dc vdiff -1m 1m 1m
let gain = (v(prep)[2]-v(pren)[2]-v(prep)[0]+v(pren)[0])/2m
let tail_vds_mv = (v(vdd)[1]-v(xpre.tail)[1])*1e3
echo "gain = $&gain"
echo "tail_vds_mv = $&tail_vds_mv"

* TRANSIENT
* the transient opens a new plot, so the timing constants are set after it
tran 0.1n 27.8u
let per = 357.142857e-9
let tstart = 100e-9
let tpd = tstart+69*per
let tstop = tpd+3e-6
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]

* OFFSET
* the ramp rises 0.1 mV a cycle from -3 mV at edge 2, so the first high decision brackets the offset
let from = tstart+1.5*per
meas tran tflip when v(comp)=$&half rise=1 from=$&from
let edge = floor((tflip-tstart)/per)
let offset_mv = -3+(edge-2)*0.1-0.05
echo "offset_mv = $&offset_mv"

* DECISIONS
* sampled just before each falling edge, as the logic samples comp
compose edges values 2 62 63 64 65 66 67 68
compose expect values 0 1 0 1 0 1 1 0
let errors = 0
let n = 0
while n lt 8
  let tsample = tstart+edges[n]*per+177e-9
  meas tran decision find v(comp) at=$&tsample
  let bit = decision gt half
  if bit ne expect[n]
    let errors = errors+1
  end
  let n = n+1
end
echo "decision_errors = $&errors"

* RESOLVE TIME
* 0.1 mV right after a full-scale input of the other sign, both directions
* comp times are preset to zero, so a decision that is wrong or late gives a negative time, which fails a max limit
* without an ngspice error that would void the other figures of a mismatch sample
let compup = 0
let compdown = 0
let from = tstart+65.5*per
let to = tstart+66*per+178e-9
meas tran clockup when v(clk)=$&half rise=1 from=$&from
meas tran compup when v(comp)=$&high rise=1 from=$&from to=$&to
let from = tstart+67.5*per
let to = tstart+68*per+178e-9
meas tran clockdown when v(clk)=$&half rise=1 from=$&from
meas tran compdown when v(comp)=$&low fall=1 from=$&from to=$&to
let resolve_rise = (compup-clockup)*1e9
let resolve_fall = (compdown-clockdown)*1e9
let resolve_ns = resolve_rise
if resolve_fall gt resolve_rise
  let resolve_ns = resolve_fall
end
if resolve_rise lt 0
  let resolve_ns = resolve_rise
end
if resolve_fall lt 0
  let resolve_ns = resolve_fall
end
echo "resolve_ns = $&resolve_ns"

* SUPPLY
let from = tstart+2*per
let to = tstart+62*per
meas tran isupply avg i(vsupply) from=$&from to=$&to
let supply_ua = -isupply*1e6
echo "supply_ua = $&supply_ua"
let from = tpd+2e-6
meas tran ipd avg i(vsupply) from=$&from to=$&tstop
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"
.endc

.end
