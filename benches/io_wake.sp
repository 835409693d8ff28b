sar_io wake path: VDDL, reset release and the logic synchroniser
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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
* CLK rises at (k + 1/2) periods. PD falls just after the edge at 6.5 periods, so that release lands between edges.
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
* a later 30 ns PD pulse must restart the whole release delay
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.5n} 0
+ {t_pulse} 0 {t_pulse+0.5n} {vdd} {t_pulse+30n} {vdd} {t_pulse+30.5n} 0)
rpd pd_source pd 50

* LOGIC OUTPUTS
* Kit inverters on VDDL stand in for the logic's output cells. Every source is high, so every output low, until t_active.
.param t_on = {t_active}
.param t_off = {t_active+0.25*period}
vpulse pulse_source 0 pwl(0 {vdd} {t_on} {vdd} {t_on+0.1n} 0 {t_off} 0 {t_off+0.1n} {vdd})
vcen cen_source 0 pwl(0 {vdd} {t_active+0.2*period} {vdd} {t_active+0.2*period+0.1n} 0
+ {t_active+0.8*period} 0 {t_active+0.8*period+0.1n} {vdd})
vreset reset_source 0 {vdd}
vsettled settled_source 0 pwl(0 {vdd} {t_active+0.1*period} {vdd} {t_active+0.1*period+0.1n} 0
+ {t_active+0.35*period} 0 {t_active+0.35*period+0.1n} {vdd})
xlogic_trk trk_l pulse_source vddl 0 sg13g2_inv_1
xlogic_tps tps_l pulse_source vddl 0 sg13g2_inv_1
xlogic_drv drv_l pulse_source vddl 0 sg13g2_inv_1
xlogic_cen cen_l cen_source vddl 0 sg13g2_inv_1
xlogic_settled settled_l settled_source vddl 0 sg13g2_inv_1
xlogic_ready ready_l pulse_source vddl 0 sg13g2_inv_1
xlogic_valid valid_l pulse_source vddl 0 sg13g2_inv_1
xlogic_dl9 dl9 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl8 dl8 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl7 dl7 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl6 dl6 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl5 dl5 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl4 dl4 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl3 dl3 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl2 dl2 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl1 dl1 pulse_source vddl 0 sg13g2_inv_1
xlogic_dl0 dl0 pulse_source vddl 0 sg13g2_inv_1

* DEVICE UNDER TEST
xio clk pd clkg rst vddl trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ trk trkb tps en enb clkc biasen biasenb fast fastb
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready
+ vdd_io 0 sar_io

* CONTROL LOADS
* en and enb see the driver legs below on top of these
cload_trk trk 0 255f
cload_trkb trkb 0 139f
cload_tps tps 0 16f
cload_en en 0 60f
cload_enb enb 0 60f
cload_clkc clkc 0 50f
cload_biasen biasen 0 10f
cload_biasenb biasenb 0 10f
cload_fast fast 0 10f
cload_fastb fastb 0 20f
cload_dout9 dout9 0 20f
cload_dout8 dout8 0 20f
cload_dout7 dout7 0 20f
cload_dout6 dout6 0 20f
cload_dout5 dout5 0 20f
cload_dout4 dout4 0 20f
cload_dout3 dout3 0 20f
cload_dout2 dout2 0 20f
cload_dout1 dout1 0 20f
cload_dout0 dout0 0 20f
cload_valid valid 0 20f
cload_ready ready 0 20f

* SYNCHRONISER
* the logic's two release flops, with the rest of its clock and reset trees as 20 fF each
xreset_inverter reset_b rst vddl 0 sg13g2_inv_1
xsync0 sync0 sync0_n clkg vddl reset_b vddl 0 sg13g2_dfrbp_1
xsync1 sync1 sync1_n clkg sync0 reset_b vddl 0 sg13g2_dfrbp_1
cload_clkg clkg 0 20f
cload_rst rst 0 20f

* VDDL LOAD
* the driver itself, with its 32 gate stages on VDDL and its bits held in reset, 20 fF of wire on each bit line,
* and 3 fF for each of about 120 logic cells
vvref vref_source 0 {vref}
rvref vref_source vref 10
xlogic_d9 d9 reset_source vddl 0 sg13g2_inv_1
xlogic_d8 d8 reset_source vddl 0 sg13g2_inv_1
xlogic_d7 d7 reset_source vddl 0 sg13g2_inv_1
xlogic_d6 d6 reset_source vddl 0 sg13g2_inv_1
xlogic_d5 d5 reset_source vddl 0 sg13g2_inv_1
xlogic_d4 d4 reset_source vddl 0 sg13g2_inv_1
xlogic_d3 d3 reset_source vddl 0 sg13g2_inv_1
xlogic_d2 d2 reset_source vddl 0 sg13g2_inv_1
xlogic_d1 d1 reset_source vddl 0 sg13g2_inv_1
xlogic_d0 d0 reset_source vddl 0 sg13g2_inv_1
xdriver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en enb
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ vref vddl 0 sar_driver
cwire_bp9 bp9 0 20f
cwire_bp8 bp8 0 20f
cwire_bp7 bp7 0 20f
cwire_bp6 bp6 0 20f
cwire_bp5 bp5 0 20f
cwire_bp4 bp4 0 20f
cwire_bp3 bp3 0 20f
cwire_bp2 bp2 0 20f
cwire_bp1 bp1 0 20f
cwire_bp0 bp0 0 20f
cwire_bpt bpt 0 20f
cwire_bn9 bn9 0 20f
cwire_bn8 bn8 0 20f
cwire_bn7 bn7 0 20f
cwire_bn6 bn6 0 20f
cwire_bn5 bn5 0 20f
cwire_bn4 bn4 0 20f
cwire_bn3 bn3 0 20f
cwire_bn2 bn2 0 20f
cwire_bn1 bn1 0 20f
cwire_bn0 bn0 0 20f
cwire_bnt bnt 0 20f
cload_logic vddl 0 360f

.tran 0.5n {t_end}

.control
save vio#branch vddl xio.det rst pd clkg sync0 sync1 trk trkb tps en enb clkc biasen biasenb fast fastb
+ dout0 dout9 valid ready
run

let low = 0.1*vdd
let half = 0.5*vdd
let high = 0.9*vdd

* POWER-DOWN CURRENT
* four whole clock periods with CLK running
let pd_from = 1.5*period
let pd_to = 5.5*period
meas tran m.pd_current avg i(vio) from=$&pd_from to=$&pd_to
let pd_current_na = m.pd_current*1e9
echo "pd_current_na = $&pd_current_na"

* ISOLATION LEVELS IN POWER-DOWN
let from = 0.5*period
let to = t_release
meas tran m.trk_max max v(trk) from=$&from to=$&to
meas tran m.en_max max v(en) from=$&from to=$&to
meas tran m.clkc_max max v(clkc) from=$&from to=$&to
meas tran m.clkg_max max v(clkg) from=$&from to=$&to
meas tran m.fast_max max v(fast) from=$&from to=$&to
meas tran m.biasen_max max v(biasen) from=$&from to=$&to
meas tran m.dout0_max max v(dout0) from=$&from to=$&to
meas tran m.dout9_max max v(dout9) from=$&from to=$&to
meas tran m.valid_max max v(valid) from=$&from to=$&to
meas tran m.ready_max max v(ready) from=$&from to=$&to
meas tran m.trkb_min min v(trkb) from=$&from to=$&to
meas tran m.tps_min min v(tps) from=$&from to=$&to
meas tran m.enb_min min v(enb) from=$&from to=$&to
meas tran m.biasenb_min min v(biasenb) from=$&from to=$&to
meas tran m.fastb_min min v(fastb) from=$&from to=$&to
meas tran m.rst_min min v(rst) from=$&from to=$&to
meas tran m.vddl_max max v(vddl) from=$&from to=$&to
let low_worst = max(max(max(m.trk_max, max(m.en_max, m.clkc_max)), max(max(m.clkg_max, m.fast_max), max(m.biasen_max, m.dout0_max))), max(max(m.dout9_max, m.valid_max), m.ready_max))
let high_worst = vdd - min(min(min(m.trkb_min, m.tps_min), min(m.enb_min, m.biasenb_min)), min(m.fastb_min, m.rst_min))
let iso_error_mv = 1000*max(low_worst, high_worst)
let vddl_pd_mv = 1000*m.vddl_max
echo "iso_error_mv = $&iso_error_mv"
echo "vddl_pd_mv = $&vddl_pd_mv"

* RESET RELEASE
meas tran m.t_pd_fall when v(pd)=half fall=1
meas tran m.t_rst_fall when v(rst)=half fall=1
meas tran m.t_vddl_up when v(vddl)=high rise=1
meas tran m.t_detect when v(xio.det)=half fall=1
meas tran m.vddl_at_detect_v find v(vddl) at=$&m.t_detect
let vddl_at_detect_v = m.vddl_at_detect_v
meas tran m.vddl_at_release_v find v(vddl) at=$&m.t_rst_fall
let vddl_at_release_v = m.vddl_at_release_v
let release_ns = 1e9*(m.t_rst_fall - m.t_pd_fall)
let vddl_rise_ns = 1e9*(m.t_vddl_up - m.t_pd_fall)
let vddl_at_release_ratio = vddl_at_release_v/vdd
echo "release_ns = $&release_ns"
echo "vddl_rise_ns = $&vddl_rise_ns"
echo "vddl_at_release_v = $&vddl_at_release_v"
echo "vddl_at_release_ratio = $&vddl_at_release_ratio"
echo "vddl_at_detect_v = $&vddl_at_detect_v"

* SYNCHRONISER
* both flops must read 0 through the last 20 ns before release, then set on the first and second clock edges after it
let before = m.t_rst_fall - 20n
meas tran m.sync0_before max v(sync0) from=$&before to=$&m.t_rst_fall
meas tran m.sync1_before max v(sync1) from=$&before to=$&m.t_rst_fall
let sync_reset_ok = (m.sync0_before lt low) and (m.sync1_before lt low)
meas tran m.t_edge1 when v(clkg)=half rise=1 td=$&m.t_rst_fall
let after1 = m.t_edge1 + 1n
meas tran m.t_edge2 when v(clkg)=half rise=1 td=$&after1
meas tran m.t_sync0 when v(sync0)=half rise=1 td=$&m.t_rst_fall
meas tran m.t_sync1 when v(sync1)=half rise=1 td=$&m.t_rst_fall
let sync_release_ok = (m.t_sync0 gt m.t_edge1) and (m.t_sync0 lt m.t_edge1 + 20n) and (m.t_sync1 gt m.t_edge2) and (m.t_sync1 lt m.t_edge2 + 20n)
let first_edge_ns = 1e9*(m.t_edge1 - m.t_rst_fall)
echo "sync_reset_ok = $&sync_reset_ok"
echo "sync_release_ok = $&sync_release_ok"
echo "first_edge_ns = $&first_edge_ns"

* PD PULSE
meas tran m.t_pd_rise when v(pd)=half rise=1 td=$&t_pulse
meas tran m.t_rst_rise when v(rst)=half rise=1 td=$&t_pulse
meas tran m.t_pd_fall_again when v(pd)=half fall=1 td=$&t_pulse
meas tran m.t_rst_fall_again when v(rst)=half fall=1 td=$&t_pulse
meas tran m.vddl_at_release_again_v find v(vddl) at=$&m.t_rst_fall_again
let vddl_at_release_again_v = m.vddl_at_release_again_v
let rst_assert_ns = 1e9*(m.t_rst_rise - m.t_pd_rise)
let release_again_ns = 1e9*(m.t_rst_fall_again - m.t_pd_fall_again)
echo "rst_assert_ns = $&rst_assert_ns"
echo "release_again_ns = $&release_again_ns"
echo "vddl_at_release_again_v = $&vddl_at_release_again_v"

* EDGES IN OPERATION
* 10 to 90 percent, the slower of rise and fall
let t_check = t_active - 1n
meas tran m.trk_r trig v(trk) val=$&low rise=1 td=$&t_check targ v(trk) val=$&high rise=1 td=$&t_check
meas tran m.trk_f trig v(trk) val=$&high fall=1 td=$&t_check targ v(trk) val=$&low fall=1 td=$&t_check
meas tran m.trkb_r trig v(trkb) val=$&low rise=1 td=$&t_check targ v(trkb) val=$&high rise=1 td=$&t_check
meas tran m.trkb_f trig v(trkb) val=$&high fall=1 td=$&t_check targ v(trkb) val=$&low fall=1 td=$&t_check
meas tran m.tps_r trig v(tps) val=$&low rise=1 td=$&t_check targ v(tps) val=$&high rise=1 td=$&t_check
meas tran m.tps_f trig v(tps) val=$&high fall=1 td=$&t_check targ v(tps) val=$&low fall=1 td=$&t_check
meas tran m.en_r trig v(en) val=$&low rise=1 td=$&t_check targ v(en) val=$&high rise=1 td=$&t_check
meas tran m.en_f trig v(en) val=$&high fall=1 td=$&t_check targ v(en) val=$&low fall=1 td=$&t_check
meas tran m.enb_r trig v(enb) val=$&low rise=1 td=$&t_check targ v(enb) val=$&high rise=1 td=$&t_check
meas tran m.enb_f trig v(enb) val=$&high fall=1 td=$&t_check targ v(enb) val=$&low fall=1 td=$&t_check
meas tran m.clkc_r trig v(clkc) val=$&low rise=1 td=$&t_check targ v(clkc) val=$&high rise=1 td=$&t_check
meas tran m.clkc_f trig v(clkc) val=$&high fall=1 td=$&t_check targ v(clkc) val=$&low fall=1 td=$&t_check
meas tran m.clkg_r trig v(clkg) val=$&low rise=1 td=$&t_check targ v(clkg) val=$&high rise=1 td=$&t_check
meas tran m.clkg_f trig v(clkg) val=$&high fall=1 td=$&t_check targ v(clkg) val=$&low fall=1 td=$&t_check
meas tran m.fast_r trig v(fast) val=$&low rise=1 td=$&t_check targ v(fast) val=$&high rise=1 td=$&t_check
meas tran m.fast_f trig v(fast) val=$&high fall=1 td=$&t_check targ v(fast) val=$&low fall=1 td=$&t_check
meas tran m.fastb_r trig v(fastb) val=$&low rise=1 td=$&t_check targ v(fastb) val=$&high rise=1 td=$&t_check
meas tran m.fastb_f trig v(fastb) val=$&high fall=1 td=$&t_check targ v(fastb) val=$&low fall=1 td=$&t_check
meas tran m.dout0_r trig v(dout0) val=$&low rise=1 td=$&t_check targ v(dout0) val=$&high rise=1 td=$&t_check
meas tran m.dout0_f trig v(dout0) val=$&high fall=1 td=$&t_check targ v(dout0) val=$&low fall=1 td=$&t_check
meas tran m.valid_r trig v(valid) val=$&low rise=1 td=$&t_check targ v(valid) val=$&high rise=1 td=$&t_check
meas tran m.valid_f trig v(valid) val=$&high fall=1 td=$&t_check targ v(valid) val=$&low fall=1 td=$&t_check
meas tran m.ready_r trig v(ready) val=$&low rise=1 td=$&t_check targ v(ready) val=$&high rise=1 td=$&t_check
meas tran m.ready_f trig v(ready) val=$&high fall=1 td=$&t_check targ v(ready) val=$&low fall=1 td=$&t_check
meas tran m.biasen_r trig v(biasen) val=$&low rise=1 td=$&t_release targ v(biasen) val=$&high rise=1 td=$&t_release
meas tran m.biasenb_f trig v(biasenb) val=$&high fall=1 td=$&t_release targ v(biasenb) val=$&low fall=1 td=$&t_release
meas tran m.rst_f trig v(rst) val=$&high fall=1 td=$&t_release targ v(rst) val=$&low fall=1 td=$&t_release
let trk_edge_ns = 1e9*max(m.trk_r, m.trk_f)
let trkb_edge_ns = 1e9*max(m.trkb_r, m.trkb_f)
let tps_edge_ns = 1e9*max(m.tps_r, m.tps_f)
let en_edge_ns = 1e9*max(m.en_r, m.en_f)
let enb_edge_ns = 1e9*max(m.enb_r, m.enb_f)
let clkc_edge_ns = 1e9*max(m.clkc_r, m.clkc_f)
let clkg_edge_ns = 1e9*max(m.clkg_r, m.clkg_f)
let fast_edge_ns = 1e9*max(m.fast_r, m.fast_f)
let fastb_edge_ns = 1e9*max(m.fastb_r, m.fastb_f)
let dout_edge_ns = 1e9*max(m.dout0_r, m.dout0_f)
let valid_edge_ns = 1e9*max(m.valid_r, m.valid_f)
let ready_edge_ns = 1e9*max(m.ready_r, m.ready_f)
let bias_edge_ns = 1e9*max(m.biasen_r, m.biasenb_f)
let rst_edge_ns = 1e9*m.rst_f
let edge_max_ns = max(max(max(max(trk_edge_ns, trkb_edge_ns), tps_edge_ns), max(max(en_edge_ns, enb_edge_ns), max(clkc_edge_ns, clkg_edge_ns))), max(max(max(fast_edge_ns, fastb_edge_ns), max(dout_edge_ns, valid_edge_ns)), ready_edge_ns))
echo "trk_edge_ns = $&trk_edge_ns"
echo "trkb_edge_ns = $&trkb_edge_ns"
echo "tps_edge_ns = $&tps_edge_ns"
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
