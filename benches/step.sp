sar_sample top-plate reset after full-scale steps, with the DAC, drivers and VCM divider

.param period = {1/2.8e6}
.param lsb = {2*vref/1024}
.param edge = 0.5n
.param code_first = 1015
.param code_second = 8
.func at(cycles) {cycles*period}
.func bit(code, b) {floor(code/pow(2, b)) - 2*floor(code/pow(2, b + 1))}
.func side(code, polarity) {0.45 + polarity*(code - 511.5)*lsb/2}
.csparam vdd = {vdd}
.csparam vref = {vref}
.csparam period = {period}

* SUPPLIES AND BIAS
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10
vvddl vddl_source 0 {vdd}
rvddl vddl_source vddl 50
vhost host 0 {vdd}
ihost hostgate 0 1u
xhostdiode hostgate hostgate host host sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhostmirror ibias hostgate host host sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FRAME CONTROLS
* Three frames of 14 cycles from time zero: code_first is converted, then code_second, and the
* third frame tracks code_first again. trk and tps rise together at each frame start.
vtrk trk_source 0 pulse({vdd} 0 {at(3)} {edge} {edge} {at(11)-edge} {at(14)})
vtrkb trkb_source 0 pulse(0 {vdd} {at(3)} {edge} {edge} {at(11)-edge} {at(14)})
vtps tps_source 0 pulse({vdd} 0 {at(2.5)} {edge} {edge} {at(11.5)-edge} {at(14)})
ven en_source 0 pulse(0 {vdd} {at(3.5)} {edge} {edge} {at(10)-edge} {at(14)})
venb enb_source 0 pulse({vdd} 0 {at(3.5)} {edge} {edge} {at(10)-edge} {at(14)})
rtrk trk_source trk 200
rtrkb trkb_source trkb 200
rtps tps_source tps 200
ren en_source en 200
renb enb_source enb 200

vbiasen biasen_source 0 {vdd}
vfastb fastb_source 0 {vdd}
rbiasen biasen_source biasen 200
rbiasenb 0 biasenb 200
rfast 0 fast 200
rfastb fastb_source fastb 200
rclkc 0 clkc 200

* TRIAL CODES
* The sequencer's trials for code_first and code_second. Each bit is set on its trial edge and
* takes its decision one cycle later.
.subckt trial_bit out b=9
vtrial source 0 pwl(0 0 {at(12.5-b)} 0 {at(12.5-b)+edge} {vdd}
+ {at(13.5-b)} {vdd} {at(13.5-b)+edge} {vdd*bit(code_first, b)}
+ {at(17.25)} {vdd*bit(code_first, b)} {at(17.25)+edge} 0
+ {at(26.5-b)} 0 {at(26.5-b)+edge} {vdd} {at(27.5-b)} {vdd} {at(27.5-b)+edge} {vdd*bit(code_second, b)})
rtrial source out 200
.ends trial_bit

xd9 d9 trial_bit b=9
xd8 d8 trial_bit b=8
xd7 d7 trial_bit b=7
xd6 d6 trial_bit b=6
xd5 d5 trial_bit b=5
xd4 d4 trial_bit b=4
xd3 d3 trial_bit b=3
xd2 d2 trial_bit b=2
xd1 d1 trial_bit b=1
xd0 d0 trial_bit b=0

* INPUTS THROUGH 1 KOHM
* each input changes during the bit cycles of the frame before the one that tracks it
vinp vinp 0 pwl(0 {side(code_first, 1)} {at(8)} {side(code_first, 1)} {at(8)+10n} {side(code_second, 1)}
+ {at(22)} {side(code_second, 1)} {at(22)+10n} {side(code_first, 1)})
vinn vinn 0 pwl(0 {side(code_first, -1)} {at(8)} {side(code_first, -1)} {at(8)+10n} {side(code_second, -1)}
+ {at(22)} {side(code_second, -1)} {at(22)+10n} {side(code_first, -1)})
rinp vinp inp 1k
rinn vinn inn 1k

* SAMPLING NETWORK, ARRAY AND COMPARATOR INPUT
xsample inp inn topp topn vcm bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt trk trkb tps vdd 0 sar_sample
xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 sar_cdac
xdriver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en enb
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ vref vddl 0 sar_driver
xbias ibias vbp vcm biasen biasenb fast fastb vref vdd 0 sar_bias
* the latch clock is parked low, so the preamp only loads the top plates
xpreamp topn topp prep pren vbp biasen vdd 0 sar_preamp
xlatch prep pren clkc comp vdd 0 sar_latch
ccomp comp 0 15f

* WIRES BETWEEN BLOCKS
* The array's own wiring comes from its extraction. The routes from its edge to the gates,
* drivers, top-plate switches and preamp are not drawn yet: about 50 um each on Metal3 or
* TopMetal2, taken as 0.1 fF/um with fringe.
cwtopp topp 0 5f
cwtopn topn 0 5f
cwbp9 bp9 0 5f
cwbp8 bp8 0 5f
cwbp7 bp7 0 5f
cwbp6 bp6 0 5f
cwbp5 bp5 0 5f
cwbp4 bp4 0 5f
cwbp3 bp3 0 5f
cwbp2 bp2 0 5f
cwbp1 bp1 0 5f
cwbp0 bp0 0 5f
cwbpt bpt 0 5f
cwbn9 bn9 0 5f
cwbn8 bn8 0 5f
cwbn7 bn7 0 5f
cwbn6 bn6 0 5f
cwbn5 bn5 0 5f
cwbn4 bn4 0 5f
cwbn3 bn3 0 5f
cwbn2 bn2 0 5f
cwbn1 bn1 0 5f
cwbn0 bn0 0 5f
cwbnt bnt 0 5f

.tran 0.5n {at(30.5)+50n}

.control
save topp topn vcm tps trk en bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
run

* HOLD TABLE
* plates and bit lines over both frames, from which the model fit takes the lines' levels
set wr_singlescale
set wr_vecnames
wrdata hold.txt topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt

let lsb = 2*vref/1024
let half = vdd/2
let top = v(topp) - v(topn)
let bottom = 512*(v(bp9) - v(bn9)) + 256*(v(bp8) - v(bn8)) + 128*(v(bp7) - v(bn7)) + 64*(v(bp6) - v(bn6))
+ + 32*(v(bp5) - v(bn5)) + 16*(v(bp4) - v(bn4)) + 8*(v(bp3) - v(bn3)) + 4*(v(bp2) - v(bn2))
+ + 2*(v(bp1) - v(bn1)) + v(bp0) - v(bn0) + v(bpt) - v(bnt)

* ATTENUATION
* The first trial of the second frame moves the bottom plates while the top plates float.
let before = 17.5*period - 5n
let after = 18.5*period - 5n
meas tran top_before find top at=$&before
meas tran top_after find top at=$&after
meas tran bottom_before find bottom at=$&before
meas tran bottom_after find bottom at=$&after
let attenuation = 1024*(top_after - top_before)/(bottom_after - bottom_before)
let unit = attenuation*lsb
echo "attenuation = $&attenuation"

* RESIDUE AT SAMPLING
* first sampling from the operating point, then the two steps
meas tran sample_first when v(tps)=$&half fall=1
meas tran sample_down when v(tps)=$&half fall=2
meas tran sample_up when v(tps)=$&half fall=3
let at_first = sample_first + 5n
let at_down = sample_down + 5n
let at_up = sample_up + 5n
meas tran top_first find top at=$&at_first
meas tran top_down find top at=$&at_down
meas tran top_up find top at=$&at_up
let residue_first_mv = 1e3*top_first
let residue_first_lsb = top_first/unit
let residue_down_mv = 1e3*top_down
let residue_down_lsb = top_down/unit
let residue_up_mv = 1e3*top_up
let residue_up_lsb = top_up/unit
let residue_lsb = abs(residue_down_lsb)
if abs(residue_up_lsb) > residue_lsb
  let residue_lsb = abs(residue_up_lsb)
end
echo "residue_first_mv = $&residue_first_mv"
echo "residue_first_lsb = $&residue_first_lsb"
echo "residue_down_mv = $&residue_down_mv"
echo "residue_down_lsb = $&residue_down_lsb"
echo "residue_up_mv = $&residue_up_mv"
echo "residue_up_lsb = $&residue_up_lsb"
echo "residue_lsb = $&residue_lsb"

* DECAY
* Time constant over the decade from 20 mV to 2 mV of top-plate difference.
let start_down = 14*period
let start_up = 28*period
meas tran down_20 when top=-20m rise=1 from=$&start_down
meas tran down_2 when top=-2m rise=1 from=$&start_down
meas tran up_20 when top=20m fall=1 from=$&start_up
meas tran up_2 when top=2m fall=1 from=$&start_up
let tau_down_ns = 1e9*(down_2 - down_20)/ln(10)
let tau_up_ns = 1e9*(up_2 - up_20)/ln(10)
let tau_ns = tau_down_ns
if tau_up_ns > tau_ns
  let tau_ns = tau_up_ns
end
echo "tau_down_ns = $&tau_down_ns"
echo "tau_up_ns = $&tau_up_ns"
echo "tau_ns = $&tau_ns"

* HOLD DRIFT
* Top-plate difference at the last trial against the one sampled just before trk falls, less
* the DAC's move, which leaves what leaked onto the plates over the bit cycles. Both instants
* find the plates within a few mV of VCM, so the plates' voltage-dependent load (preamp gates,
* junctions) holds the same charge at both and the large-signal attenuation errs by under 0.01 LSB.
* The rshunt option also puts 1e12 Ohm on the inner node of every cap_cmim unit, about 1 GOhm on
* each top plate, and this adds about 0.08 LSB to drift_lsb at every corner.
let sampled_first = 3*period - 5n
let last_first = 13.5*period - 5n
let sampled_second = 17*period - 5n
let last_second = 27.5*period - 5n
meas tran top_sampled_first find top at=$&sampled_first
meas tran top_last_first find top at=$&last_first
meas tran bottom_sampled_first find bottom at=$&sampled_first
meas tran bottom_last_first find bottom at=$&last_first
meas tran top_sampled_second find top at=$&sampled_second
meas tran top_last_second find top at=$&last_second
meas tran bottom_sampled_second find bottom at=$&sampled_second
meas tran bottom_last_second find bottom at=$&last_second
let drift_first = top_last_first - top_sampled_first - attenuation*(bottom_last_first - bottom_sampled_first)/1024
let drift_second = top_last_second - top_sampled_second - attenuation*(bottom_last_second - bottom_sampled_second)/1024
let drift_first_lsb = drift_first/unit
let drift_second_lsb = drift_second/unit
let drift_lsb = abs(drift_first_lsb)
if abs(drift_second_lsb) > drift_lsb
  let drift_lsb = abs(drift_second_lsb)
end
echo "drift_first_lsb = $&drift_first_lsb"
echo "drift_second_lsb = $&drift_second_lsb"
echo "drift_lsb = $&drift_lsb"

* VCM AND PLATE RANGE OVER BOTH STEPS
let finish = 30.5*period
meas tran vcm_rest find v(vcm) at=$&start_down
meas tran vcm_low min v(vcm) from=$&start_down to=$&finish
meas tran vcm_high max v(vcm) from=$&start_down to=$&finish
meas tran topp_low min v(topp) from=$&start_down to=$&finish
meas tran topn_low min v(topn) from=$&start_down to=$&finish
meas tran topp_high max v(topp) from=$&start_down to=$&finish
meas tran topn_high max v(topn) from=$&start_down to=$&finish
let vcm_dip_mv = 1e3*(vcm_rest - vcm_low)
let vcm_rise_mv = 1e3*(vcm_high - vcm_rest)
let plate_low_mv = 1e3*topp_low
if topn_low < topp_low
  let plate_low_mv = 1e3*topn_low
end
let plate_high_mv = 1e3*topp_high
if topn_high > topp_high
  let plate_high_mv = 1e3*topn_high
end
echo "vcm_dip_mv = $&vcm_dip_mv"
echo "vcm_rise_mv = $&vcm_rise_mv"
echo "plate_low_mv = $&plate_low_mv"
echo "plate_high_mv = $&plate_high_mv"
.endc

.end
