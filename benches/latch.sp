latch block bench

.param per=357.142857n
.param tstart=100n
.param small=0.1m
.param large=10m

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK
vclock clocksource 0 pulse(0 {vdd} {tstart} 0.5n 0.5n 177.5n {per} 4)
rclock clocksource clk 50

* PREAMPLIFIER OUTPUT STAND-IN
* The preamplifier's loads at 2 uA a side, so the latch sees its output common mode and output resistance
* and its kickback lands on a node of the right impedance. The input pair is replaced by ideal currents.
isidep vdd outp 2u
isiden vdd outn 2u
xdiodep1 outp outp footp 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiodep2 outp outp footp 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrossp outp outn footp 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdioden1 outn outn footn 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdioden2 outn outn footn 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrossn outn outp footn 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfootp footp vdd stackp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstackp stackp vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfootn footn vdd stackn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstackn stackn vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT STEPS
* in series with the stand-in's outputs, changed at falling clock edges
* edges 0 to 3: a large low, the small step high, a large high, the small step low
vdiff diff 0 pwl(0 {-large}
+ {tstart+178.5n} {-large} {tstart+179.5n} {small}
+ {tstart+per+178.5n} {small} {tstart+per+179.5n} {large}
+ {tstart+2*per+178.5n} {large} {tstart+2*per+179.5n} {-small} )
einp inp outp diff 0 0.5
einn inn outn diff 0 -0.5

* DEVICE UNDER TEST
xlatch inp inn clk comp vdd 0 sar_latch
cload comp 0 15f

.save v(vdd) v(clk) v(comp) v(inp) v(inn) v(outp) v(outn) v(diff) v(xlatch.latp) v(xlatch.latn) v(xlatch.midp) v(xlatch.midn) v(xlatch.tail)

.control
tran 0.05n 1.53u 0 0.2n
let per = 357.142857e-9
let tstart = 100e-9
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]

* COMMON MODE
meas tran common find v(outp) at=$&tstart
let output_cm_mv = common*1e3
echo "output_cm_mv = $&output_cm_mv"

* LARGE DECISIONS
* sampled just before each falling edge, as the logic samples comp
let errors = 0
let tsample = tstart+177e-9
meas tran first find v(comp) at=$&tsample
if first gt half
  let errors = errors+1
end
let tsample = tstart+2*per+177e-9
meas tran third find v(comp) at=$&tsample
if third lt half
  let errors = errors+1
end
echo "decision_errors = $&errors"

* RESOLVE TIME
* clock at half swing to comp at 90% of its swing; comp times are preset to zero, so a decision that is
* wrong or later than the clock's high phase gives a negative time, which fails a max limit
let compup = 0
let compdown = 0
let from = tstart+per-10e-9
let to = tstart+per+178e-9
meas tran clockup when v(clk)=$&half rise=1 from=$&from
meas tran compup when v(comp)=$&high rise=1 from=$&from to=$&to
let from = tstart+3*per-10e-9
let to = tstart+3*per+178e-9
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
echo "resolve_rise_ns = $&resolve_rise"
echo "resolve_fall_ns = $&resolve_fall"
echo "resolve_ns = $&resolve_ns"

* KICKBACK
* largest differential disturbance at the stand-in's outputs during the small-step decisions
let from = tstart+per-1e-9
let to = tstart+per+178e-9
let kick = v(outp)-v(outn)
meas tran kickmax max kick from=$&from to=$&to
meas tran kickmin min kick from=$&from to=$&to
meas tran kickbase find kick at=$&from
let kickback_mv = max(abs(kickmax-kickbase), abs(kickmin-kickbase))*1e3
echo "kickback_mv = $&kickback_mv"
.endc

.end
