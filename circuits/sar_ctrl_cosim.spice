.subckt sar_ctrl_cosim clk rst comp trk tps drv cen settled ready valid
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* INPUT BRIDGES
* thresholds at 45 and 55 % of vdd, a level in between keeps the last state
ainputs [clk rst comp] [clk_l rst_l comp_l] sar_ctrl_in
.model sar_ctrl_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p

* LOGIC
* Place exactly one instance in a circuit. Two d_cosim instances with the same
* irreversible value corrupt ngspice's list of hybrid models and crash the run.
* 200 ps delay stands for the clock-to-output time of every output
alogic [clk_l rst_l comp_l]
+ [trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l] sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="$ROOT/build/cosim/sar_ctrl.so" delay=200p

* OUTPUT BRIDGES
* 50 ps edges, inside the 100 ps allowed for digital bridges
aoutputs
+ [trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l]
+ [trk tps drv cen settled ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] sar_ctrl_out
.model sar_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

.ends

* SUPPLIED VIEW
* Same name and ports as the gate netlist that rtl/logic.mk writes, so that a deck picks its view by include.
* d_cosim draws no current, so vddl and vss stay unconnected here.
.subckt sar_ctrl clk rst comp trk tps drv cen settled ready valid
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vddl vss
xcosim clk rst comp trk tps drv cen settled ready valid
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sar_ctrl_cosim
.ends sar_ctrl
