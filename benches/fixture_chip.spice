* Chip-side fixture of the whole macro. The deck includes a view of sar_ctrl and drives pd_source, vinp and vinn.

.include $ROOT/circuits/giebel_sar.spice

.param period = {1/2.8e6}
.param lsb = {2*vref/1024}

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10

* IBIAS FROM A HOST MIRROR
vhost host 0 {vdd}
ihost hostgate 0 1u
xhostdiode hostgate hostgate host host sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhostmirror ibias_host hostgate host host sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vibias ibias_host ibias 0

* CLOCK, RISING EDGES AT (K + 1/2) PERIOD
vclk clk_source 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50
rpd pd_source pd 50

* INPUTS THROUGH 1 KOHM
rinp vinp inp 1k
rinn vinn inn 1k

* MACRO
xdut vdd 0 vref ibias inp inn clk pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready giebel_sar
cvalid valid 0 20f
cready ready 0 20f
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
