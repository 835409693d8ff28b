comparator block bench

.param per=357.142857n
.param tstart=100n
.param span=12.8m
.param tpd={tstart+18*per}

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
* 18 pulses, then held low for power-down
vclock clocksource 0 pulse(0 {vdd} {tstart} 0.5n 0.5n 177.5n {per} 18)
rclock clocksource clk 50

* OFFSET SEARCH
* Binary search over +-span on the decisions of edges 2 to 11, starting from 0 V. After each decision the
* input steps toward the threshold by half the last step, so a threshold outside the span gives one-sided
* decisions. A step is 1 ns of current into 1 nF, signed by comp, which the SR latch holds past the falling
* edge. The tenth step only centres the input in the last bracket for the checks below.
vwindow window 0 pwl(0 0
+ {tstart+2*per+178.5n} 0 {tstart+2*per+178.6n} {span/2} {tstart+2*per+179.5n} {span/2} {tstart+2*per+179.6n} 0
+ {tstart+3*per+178.5n} 0 {tstart+3*per+178.6n} {span/4} {tstart+3*per+179.5n} {span/4} {tstart+3*per+179.6n} 0
+ {tstart+4*per+178.5n} 0 {tstart+4*per+178.6n} {span/8} {tstart+4*per+179.5n} {span/8} {tstart+4*per+179.6n} 0
+ {tstart+5*per+178.5n} 0 {tstart+5*per+178.6n} {span/16} {tstart+5*per+179.5n} {span/16} {tstart+5*per+179.6n} 0
+ {tstart+6*per+178.5n} 0 {tstart+6*per+178.6n} {span/32} {tstart+6*per+179.5n} {span/32} {tstart+6*per+179.6n} 0
+ {tstart+7*per+178.5n} 0 {tstart+7*per+178.6n} {span/64} {tstart+7*per+179.5n} {span/64} {tstart+7*per+179.6n} 0
+ {tstart+8*per+178.5n} 0 {tstart+8*per+178.6n} {span/128} {tstart+8*per+179.5n} {span/128} {tstart+8*per+179.6n} 0
+ {tstart+9*per+178.5n} 0 {tstart+9*per+178.6n} {span/256} {tstart+9*per+179.5n} {span/256} {tstart+9*per+179.6n} 0
+ {tstart+10*per+178.5n} 0 {tstart+10*per+178.6n} {span/512} {tstart+10*per+179.5n} {span/512} {tstart+10*per+179.6n} 0
+ {tstart+11*per+178.5n} 0 {tstart+11*per+178.6n} {span/1024} {tstart+11*per+179.5n} {span/1024} {tstart+11*per+179.6n} 0 )
bsearch 0 search i=v(window)*(v(comp) > v(vdd)/2 ? -1 : 1)
csearch search 0 1n

* INPUTS
* differential command in volts: the search, then large steps about the threshold it found
* steps land at falling clock edges, as the DAC switches
vcm cm 0 0.45
esearch threshold 0 search 0 1
vdiff diff threshold pwl(
+ 0 0 {tstart+11*per+178.5n} 0 {tstart+11*per+179.5n} -0.84
+ {tstart+12*per+178.5n} -0.84 {tstart+12*per+179.5n} 0.84
+ {tstart+13*per+178.5n} 0.84 {tstart+13*per+179.5n} -0.84
+ {tstart+14*per+178.5n} -0.84 {tstart+14*per+179.5n} 0.1m
+ {tstart+15*per+178.5n} 0.1m {tstart+15*per+179.5n} 0.84
+ {tstart+16*per+178.5n} 0.84 {tstart+16*per+179.5n} -0.1m
+ {tstart+17*per+178.5n} -0.1m {tstart+17*per+179.5n} 0 )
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

.save v(comp) v(clk) v(prep) v(pren) v(xpre.tail) v(vdd) v(diff) i(vsupply)

.control
* DC GAIN AND HEADROOM
dc vdiff -1m 1m 1m
let gain = (v(prep)[2]-v(pren)[2]-v(prep)[0]+v(pren)[0])/2m
let tail_vds_mv = (v(vdd)[1]-v(xpre.tail)[1])*1e3
echo "gain = $&gain"
echo "tail_vds_mv = $&tail_vds_mv"

* TRANSIENT
* the transient opens a new plot, so the timing constants are set after it
tran 0.1n 9.54u
let per = 357.142857e-9
let tstart = 100e-9
let tpd = tstart+18*per
let tstop = tpd+3e-6
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]

* OFFSET
* the threshold lies between the lowest trial decided high and the highest decided low
let below = -1
let above = 1
let edge = 2
while edge le 11
  let tfire = tstart+edge*per
  let tsample = tfire+177e-9
  meas tran trial find v(diff) at=$&tfire
  meas tran decision find v(comp) at=$&tsample
  if decision gt half
    if trial lt above
      let above = trial
    end
  else
    if trial gt below
      let below = trial
    end
  end
  let edge = edge+1
end
let found = (below gt -1) and (above lt 1)
if found
  let offset_mv = (below+above)/2*1e3
  echo "offset_mv = $&offset_mv"
end

* DECISIONS
* sampled just before each falling edge, as the logic samples comp
compose edges values 12 13 14 15 16 17
compose expect values 0 1 0 1 1 0
let errors = 0
let n = 0
while n lt 6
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
* 0.1 mV beyond the threshold right after a full-scale input of the other side, both directions
* comp times are preset to zero, so a decision that is wrong or late gives a negative time, which fails a max limit
let compup = 0
let compdown = 0
let from = tstart+14.5*per
let to = tstart+15*per+178e-9
meas tran clockup when v(clk)=$&half rise=1 from=$&from
meas tran compup when v(comp)=$&high rise=1 from=$&from to=$&to
let from = tstart+16.5*per
let to = tstart+17*per+178e-9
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
* over the search's first nine cycles, before the full-scale steps
let from = tstart+2*per
let to = tstart+11*per
meas tran isupply avg i(vsupply) from=$&from to=$&to
let supply_ua = -isupply*1e6
echo "supply_ua = $&supply_ua"
let from = tpd+2e-6
meas tran ipd avg i(vsupply) from=$&from to=$&tstop
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"

* SEARCH FAILURE
* Every trial decided the same way, so the offset lies outside the span. Stop with an error and a non-zero
* exit, because any offset printed here would be clipped to the span.
if found eq 0
  echo "error: no comparator threshold within the search span, every trial decided the same way"
  quit 1
end
.endc

.end
