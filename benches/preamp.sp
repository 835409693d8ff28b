preamp block bench

.param span=12.8m

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS STAND-IN
* one tail unit as a 1 uA diode, as sar_bias feeds it
xbiasdiode vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
ibias vbp 0 1u

* INPUTS
* differential about the top plates' common mode
vcm cm 0 0.45
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* DEVICE UNDER TEST
xpre inp inn outp outn vbp vdd vdd 0 sar_preamp

* LATCH INPUT AS LOAD
* the StrongARM input pair with its tail off and its drains precharged, as in the latch's reset phase
xloadp vdd outp loadtail 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadn vdd outn loadtail 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadtail loadtail 0 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* OFFSET
* the input difference at which the outputs balance, in 10 uV steps over the span
dc vdiff -12.8m 12.8m 10u
let balance = v(outp)-v(outn)
meas dc threshold when balance=0 cross=1
let offset_mv = threshold*1e3
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* GAIN AND COMMON MODE
* about the balance point, 1 mV each side
let low = threshold-1m
let high = threshold+1m
meas dc outlow find balance at=$&low
meas dc outhigh find balance at=$&high
meas dc common find v(outp) at=$&threshold
meas dc taillevel find v(xpre.tail) at=$&threshold
let gain = (outhigh-outlow)/2m
let output_cm_mv = common*1e3
let tail_vds_mv = (v(vdd)[0]-taillevel)*1e3
echo "gain = $&gain"
echo "output_cm_mv = $&output_cm_mv"
echo "tail_vds_mv = $&tail_vds_mv"
.endc

.end
