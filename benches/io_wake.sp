sar_io wake path: VDDL, reset release and the logic synchroniser
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period = {1/2.8e6}
.param t_release = {6.6*period}
.param t_active = {9*period}
.param t_pulse = {10.6*period}
.param t_end = {12*period}
.csparam vdd = {vdd}
.csparam period = {period}
.csparam t_release = {t_release}
.csparam t_active = {t_active}
.csparam t_pulse = {t_pulse}

* SUPPLY
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vio vdd vdd_io 0

* CLK AND PD PINS
* rising CLK edges at (k + 1/2) periods; PD falls just after the edge at 6.5 periods, so release lands mid-cycle
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
* a 30 ns PD pulse later on must restart the whole release delay
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.5n} 0
+ {t_pulse} 0 {t_pulse+0.5n} {vdd} {t_pulse+30n} {vdd} {t_pulse+30.5n} 0)
rpd pd_source pd 50

* LOGIC OUTPUTS
* kit inverters on VDDL stand in for the logic's output cells; every source is high while the logic is in reset
.param t_on = {t_active}
.param t_off = {t_active+0.25*period}
vpulse pulse_source 0 pwl(0 {vdd} {t_on} {vdd} {t_on+0.1n} 0 {t_off} 0 {t_off+0.1n} {vdd})
vcen cen_source 0 pwl(0 {vdd} {t_active+0.2*period} {vdd} {t_active+0.2*period+0.1n} 0
+ {t_active+0.8*period} 0 {t_active+0.8*period+0.1n} {vdd})
vreset reset_source 0 {vdd}
vsettled settled_source 0 pwl(0 {vdd} {t_active+0.1*period} {vdd} {t_active+0.1*period+0.1n} 0
+ {t_active+0.35*period} 0 {t_active+0.35*period+0.1n} {vdd})
xltrk trk_l pulse_source vddl 0 sg13g2_inv_1
xltps tps_l pulse_source vddl 0 sg13g2_inv_1
xldrv drv_l pulse_source vddl 0 sg13g2_inv_1
xlcen cen_l cen_source vddl 0 sg13g2_inv_1
xlsettled settled_l settled_source vddl 0 sg13g2_inv_1
xlready ready_l pulse_source vddl 0 sg13g2_inv_1
xlvalid valid_l pulse_source vddl 0 sg13g2_inv_1
xlo9 dl9 pulse_source vddl 0 sg13g2_inv_1
xlo8 dl8 pulse_source vddl 0 sg13g2_inv_1
xlo7 dl7 pulse_source vddl 0 sg13g2_inv_1
xlo6 dl6 pulse_source vddl 0 sg13g2_inv_1
xlo5 dl5 pulse_source vddl 0 sg13g2_inv_1
xlo4 dl4 pulse_source vddl 0 sg13g2_inv_1
xlo3 dl3 pulse_source vddl 0 sg13g2_inv_1
xlo2 dl2 pulse_source vddl 0 sg13g2_inv_1
xlo1 dl1 pulse_source vddl 0 sg13g2_inv_1
xlo0 dl0 pulse_source vddl 0 sg13g2_inv_1

* DEVICE UNDER TEST
xio clk pd clkg rst vddl trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ trk trkb tps tpsb en enb clkc biasen biasenb fast fastb
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready
+ vdd_io 0 sar_io

* CONTROL LOADS
ctrk trk 0 255f
ctrkb trkb 0 139f
ctps tps 0 16f
ctpsb tpsb 0 5f
cen en 0 60f
cenb enb 0 60f
cclkc clkc 0 50f
cbiasen biasen 0 10f
cbiasenb biasenb 0 10f
cfast fast 0 10f
cfastb fastb 0 20f
cdout9 dout9 0 20f
cdout8 dout8 0 20f
cdout7 dout7 0 20f
cdout6 dout6 0 20f
cdout5 dout5 0 20f
cdout4 dout4 0 20f
cdout3 dout3 0 20f
cdout2 dout2 0 20f
cdout1 dout1 0 20f
cdout0 dout0 0 20f
cvalid valid 0 20f
cready ready 0 20f

* SYNCHRONISER
* the logic's two release flops, with the rest of its clock and reset trees as 20 fF each
xrstinv reset_b rst vddl 0 sg13g2_inv_1
xsync0 sync0 sync0_n clkg vddl reset_b vddl 0 sg13g2_dfrbp_1
xsync1 sync1 sync1_n clkg sync0 reset_b vddl 0 sg13g2_dfrbp_1
cclkg clkg 0 20f
crst rst 0 20f

* VDDL LOAD
* the real driver with its 32 gate stages on VDDL, its bits held in reset, and 3 fF for each of about 120 logic cells
vvref vref_source 0 {vref}
rvref vref_source vref 10
xld9 d9 reset_source vddl 0 sg13g2_inv_1
xld8 d8 reset_source vddl 0 sg13g2_inv_1
xld7 d7 reset_source vddl 0 sg13g2_inv_1
xld6 d6 reset_source vddl 0 sg13g2_inv_1
xld5 d5 reset_source vddl 0 sg13g2_inv_1
xld4 d4 reset_source vddl 0 sg13g2_inv_1
xld3 d3 reset_source vddl 0 sg13g2_inv_1
xld2 d2 reset_source vddl 0 sg13g2_inv_1
xld1 d1 reset_source vddl 0 sg13g2_inv_1
xld0 d0 reset_source vddl 0 sg13g2_inv_1
xdriver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en enb
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ vref vddl 0 sar_driver
cbp9 bp9 0 20f
cbp8 bp8 0 20f
cbp7 bp7 0 20f
cbp6 bp6 0 20f
cbp5 bp5 0 20f
cbp4 bp4 0 20f
cbp3 bp3 0 20f
cbp2 bp2 0 20f
cbp1 bp1 0 20f
cbp0 bp0 0 20f
cbpt bpt 0 20f
cbn9 bn9 0 20f
cbn8 bn8 0 20f
cbn7 bn7 0 20f
cbn6 bn6 0 20f
cbn5 bn5 0 20f
cbn4 bn4 0 20f
cbn3 bn3 0 20f
cbn2 bn2 0 20f
cbn1 bn1 0 20f
cbn0 bn0 0 20f
cbnt bnt 0 20f
clogic vddl 0 360f

.tran 0.5n {t_end}

.control
save vio#branch vddl rst pd clkg sync0 sync1 trk trkb tps tpsb en enb clkc biasen biasenb fast fastb
+ dout0 dout9 valid ready
run

let low = 0.1*vdd
let half = 0.5*vdd
let high = 0.9*vdd

* POWER-DOWN CURRENT
* four whole clock periods with CLK running
let pd_from = 1.5*period
let pd_to = 5.5*period
meas tran pd_current avg i(vio) from=$&pd_from to=$&pd_to
let pd_current_na = pd_current*1e9
echo "pd_current_na = $&pd_current_na"

* ISOLATION LEVELS IN POWER-DOWN
let from = 0.5*period
let to = t_release
meas tran trk_max max v(trk) from=$&from to=$&to
meas tran tps_max max v(tps) from=$&from to=$&to
meas tran en_max max v(en) from=$&from to=$&to
meas tran clkc_max max v(clkc) from=$&from to=$&to
meas tran clkg_max max v(clkg) from=$&from to=$&to
meas tran fast_max max v(fast) from=$&from to=$&to
meas tran biasen_max max v(biasen) from=$&from to=$&to
meas tran dout0_max max v(dout0) from=$&from to=$&to
meas tran dout9_max max v(dout9) from=$&from to=$&to
meas tran valid_max max v(valid) from=$&from to=$&to
meas tran ready_max max v(ready) from=$&from to=$&to
meas tran trkb_min min v(trkb) from=$&from to=$&to
meas tran tpsb_min min v(tpsb) from=$&from to=$&to
meas tran enb_min min v(enb) from=$&from to=$&to
meas tran biasenb_min min v(biasenb) from=$&from to=$&to
meas tran fastb_min min v(fastb) from=$&from to=$&to
meas tran rst_min min v(rst) from=$&from to=$&to
meas tran vddl_max max v(vddl) from=$&from to=$&to
let low_worst = max(max(max(max(trk_max, tps_max), max(en_max, clkc_max)), max(max(clkg_max, fast_max), max(biasen_max, dout0_max))), max(max(dout9_max, valid_max), ready_max))
let high_worst = vdd - min(min(min(trkb_min, tpsb_min), min(enb_min, biasenb_min)), min(fastb_min, rst_min))
let iso_error_mv = 1000*max(low_worst, high_worst)
let vddl_pd_mv = 1000*vddl_max
echo "iso_error_mv = $&iso_error_mv"
echo "vddl_pd_mv = $&vddl_pd_mv"

* RESET RELEASE
meas tran t_pd_fall when v(pd)=half fall=1
meas tran t_rst_fall when v(rst)=half fall=1
meas tran t_vddl_up when v(vddl)=high rise=1
meas tran vddl_at_release_v find v(vddl) at=$&t_rst_fall
let release_ns = 1e9*(t_rst_fall - t_pd_fall)
let vddl_rise_ns = 1e9*(t_vddl_up - t_pd_fall)
let vddl_at_release_ratio = vddl_at_release_v/vdd
echo "release_ns = $&release_ns"
echo "vddl_rise_ns = $&vddl_rise_ns"
echo "vddl_at_release_v = $&vddl_at_release_v"
echo "vddl_at_release_ratio = $&vddl_at_release_ratio"

* SYNCHRONISER
* both flops must read 0 through the last 20 ns before release, then set on the first and second clock edges after it
let before = t_rst_fall - 20n
meas tran sync0_before max v(sync0) from=$&before to=$&t_rst_fall
meas tran sync1_before max v(sync1) from=$&before to=$&t_rst_fall
let sync_reset_ok = (sync0_before lt low) and (sync1_before lt low)
meas tran t_edge1 when v(clkg)=half rise=1 td=$&t_rst_fall
let after1 = t_edge1 + 1n
meas tran t_edge2 when v(clkg)=half rise=1 td=$&after1
meas tran t_sync0 when v(sync0)=half rise=1 td=$&t_rst_fall
meas tran t_sync1 when v(sync1)=half rise=1 td=$&t_rst_fall
let sync_release_ok = (t_sync0 gt t_edge1) and (t_sync0 lt t_edge1 + 20n) and (t_sync1 gt t_edge2) and (t_sync1 lt t_edge2 + 20n)
let first_edge_ns = 1e9*(t_edge1 - t_rst_fall)
echo "sync_reset_ok = $&sync_reset_ok"
echo "sync_release_ok = $&sync_release_ok"
echo "first_edge_ns = $&first_edge_ns"

* PD PULSE
meas tran t_pd_rise when v(pd)=half rise=1 td=$&t_pulse
meas tran t_rst_rise when v(rst)=half rise=1 td=$&t_pulse
meas tran t_pd_fall_again when v(pd)=half fall=1 td=$&t_pulse
meas tran t_rst_fall_again when v(rst)=half fall=1 td=$&t_pulse
meas tran vddl_at_release_again_v find v(vddl) at=$&t_rst_fall_again
let rst_assert_ns = 1e9*(t_rst_rise - t_pd_rise)
let release_again_ns = 1e9*(t_rst_fall_again - t_pd_fall_again)
echo "rst_assert_ns = $&rst_assert_ns"
echo "release_again_ns = $&release_again_ns"
echo "vddl_at_release_again_v = $&vddl_at_release_again_v"

* EDGES IN OPERATION
* 10 to 90 percent, the slower of rise and fall
let t_check = t_active - 1n
meas tran trk_r trig v(trk) val=$&low rise=1 td=$&t_check targ v(trk) val=$&high rise=1 td=$&t_check
meas tran trk_f trig v(trk) val=$&high fall=1 td=$&t_check targ v(trk) val=$&low fall=1 td=$&t_check
meas tran trkb_r trig v(trkb) val=$&low rise=1 td=$&t_check targ v(trkb) val=$&high rise=1 td=$&t_check
meas tran trkb_f trig v(trkb) val=$&high fall=1 td=$&t_check targ v(trkb) val=$&low fall=1 td=$&t_check
meas tran tps_r trig v(tps) val=$&low rise=1 td=$&t_check targ v(tps) val=$&high rise=1 td=$&t_check
meas tran tps_f trig v(tps) val=$&high fall=1 td=$&t_check targ v(tps) val=$&low fall=1 td=$&t_check
meas tran tpsb_r trig v(tpsb) val=$&low rise=1 td=$&t_check targ v(tpsb) val=$&high rise=1 td=$&t_check
meas tran tpsb_f trig v(tpsb) val=$&high fall=1 td=$&t_check targ v(tpsb) val=$&low fall=1 td=$&t_check
meas tran en_r trig v(en) val=$&low rise=1 td=$&t_check targ v(en) val=$&high rise=1 td=$&t_check
meas tran en_f trig v(en) val=$&high fall=1 td=$&t_check targ v(en) val=$&low fall=1 td=$&t_check
meas tran enb_r trig v(enb) val=$&low rise=1 td=$&t_check targ v(enb) val=$&high rise=1 td=$&t_check
meas tran enb_f trig v(enb) val=$&high fall=1 td=$&t_check targ v(enb) val=$&low fall=1 td=$&t_check
meas tran clkc_r trig v(clkc) val=$&low rise=1 td=$&t_check targ v(clkc) val=$&high rise=1 td=$&t_check
meas tran clkc_f trig v(clkc) val=$&high fall=1 td=$&t_check targ v(clkc) val=$&low fall=1 td=$&t_check
meas tran clkg_r trig v(clkg) val=$&low rise=1 td=$&t_check targ v(clkg) val=$&high rise=1 td=$&t_check
meas tran clkg_f trig v(clkg) val=$&high fall=1 td=$&t_check targ v(clkg) val=$&low fall=1 td=$&t_check
meas tran fast_r trig v(fast) val=$&low rise=1 td=$&t_check targ v(fast) val=$&high rise=1 td=$&t_check
meas tran fast_f trig v(fast) val=$&high fall=1 td=$&t_check targ v(fast) val=$&low fall=1 td=$&t_check
meas tran fastb_r trig v(fastb) val=$&low rise=1 td=$&t_check targ v(fastb) val=$&high rise=1 td=$&t_check
meas tran fastb_f trig v(fastb) val=$&high fall=1 td=$&t_check targ v(fastb) val=$&low fall=1 td=$&t_check
meas tran dout0_r trig v(dout0) val=$&low rise=1 td=$&t_check targ v(dout0) val=$&high rise=1 td=$&t_check
meas tran dout0_f trig v(dout0) val=$&high fall=1 td=$&t_check targ v(dout0) val=$&low fall=1 td=$&t_check
meas tran valid_r trig v(valid) val=$&low rise=1 td=$&t_check targ v(valid) val=$&high rise=1 td=$&t_check
meas tran valid_f trig v(valid) val=$&high fall=1 td=$&t_check targ v(valid) val=$&low fall=1 td=$&t_check
meas tran ready_r trig v(ready) val=$&low rise=1 td=$&t_check targ v(ready) val=$&high rise=1 td=$&t_check
meas tran ready_f trig v(ready) val=$&high fall=1 td=$&t_check targ v(ready) val=$&low fall=1 td=$&t_check
meas tran biasen_r trig v(biasen) val=$&low rise=1 td=$&t_release targ v(biasen) val=$&high rise=1 td=$&t_release
meas tran biasenb_f trig v(biasenb) val=$&high fall=1 td=$&t_release targ v(biasenb) val=$&low fall=1 td=$&t_release
meas tran rst_f trig v(rst) val=$&high fall=1 td=$&t_release targ v(rst) val=$&low fall=1 td=$&t_release
let trk_edge_ns = 1e9*max(trk_r, trk_f)
let trkb_edge_ns = 1e9*max(trkb_r, trkb_f)
let tps_edge_ns = 1e9*max(tps_r, tps_f)
let tpsb_edge_ns = 1e9*max(tpsb_r, tpsb_f)
let en_edge_ns = 1e9*max(en_r, en_f)
let enb_edge_ns = 1e9*max(enb_r, enb_f)
let clkc_edge_ns = 1e9*max(clkc_r, clkc_f)
let clkg_edge_ns = 1e9*max(clkg_r, clkg_f)
let fast_edge_ns = 1e9*max(fast_r, fast_f)
let fastb_edge_ns = 1e9*max(fastb_r, fastb_f)
let dout_edge_ns = 1e9*max(dout0_r, dout0_f)
let valid_edge_ns = 1e9*max(valid_r, valid_f)
let ready_edge_ns = 1e9*max(ready_r, ready_f)
let bias_edge_ns = 1e9*max(biasen_r, biasenb_f)
let rst_edge_ns = 1e9*rst_f
let edge_max_ns = max(max(max(max(trk_edge_ns, trkb_edge_ns), max(tps_edge_ns, tpsb_edge_ns)), max(max(en_edge_ns, enb_edge_ns), max(clkc_edge_ns, clkg_edge_ns))), max(max(max(fast_edge_ns, fastb_edge_ns), max(dout_edge_ns, valid_edge_ns)), ready_edge_ns))
echo "trk_edge_ns = $&trk_edge_ns"
echo "trkb_edge_ns = $&trkb_edge_ns"
echo "tps_edge_ns = $&tps_edge_ns"
echo "tpsb_edge_ns = $&tpsb_edge_ns"
echo "en_edge_ns = $&en_edge_ns"
echo "enb_edge_ns = $&enb_edge_ns"
echo "clkc_edge_ns = $&clkc_edge_ns"
echo "clkg_edge_ns = $&clkg_edge_ns"
echo "fast_edge_ns = $&fast_edge_ns"
echo "fastb_edge_ns = $&fastb_edge_ns"
echo "dout_edge_ns = $&dout_edge_ns"
echo "valid_edge_ns = $&valid_edge_ns"
echo "ready_edge_ns = $&ready_edge_ns"
echo "bias_edge_ns = $&bias_edge_ns"
echo "rst_edge_ns = $&rst_edge_ns"
echo "edge_max_ns = $&edge_max_ns"
.endc
.end
