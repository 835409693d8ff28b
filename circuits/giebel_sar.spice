.subckt giebel_sar vdd vss vref ibias inp inn clk pd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready

* LOGIC
* the deck includes the view of sar_ctrl: d_cosim (circuits/sar_ctrl_cosim.spice) or kit cells (build/logic/sar_ctrl.spice)
xctrl clkg rst comp trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 vddl vss
+ sar_ctrl

xio clk pd clkg rst vddl trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ trk trkb tps en enb clkc biasen biasenb fast fastb
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready
+ vdd vss sar_io

* SAMPLING, DAC AND DRIVERS
xsample inp inn topp topn vcm bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt trk trkb tps vdd vss sar_sample

xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss sar_cdac

xdriver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en enb
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ vref vddl vss sar_driver

* COMPARATOR AND BIAS
* comp is high when the N-side top plate is above the P side, that is when the input exceeds the trial
xpreamp topn topp prep pren vbp biasen vdd vss sar_preamp
xlatch prep pren clkc comp vdd vss sar_latch
xbias ibias vbp vcm biasen biasenb fast fastb vref vdd vss sar_bias

* WIRES BETWEEN BLOCKS
* The array's own wiring comes from its extraction. The routes from its edge to the gates,
* drivers, top-plate switches and preamp are not drawn yet: about 50 um each on Metal3 or
* TopMetal2, taken as 0.1 fF/um with fringe.
cwtopp topp vss 5f
cwtopn topn vss 5f
cwbp9 bp9 vss 5f
cwbp8 bp8 vss 5f
cwbp7 bp7 vss 5f
cwbp6 bp6 vss 5f
cwbp5 bp5 vss 5f
cwbp4 bp4 vss 5f
cwbp3 bp3 vss 5f
cwbp2 bp2 vss 5f
cwbp1 bp1 vss 5f
cwbp0 bp0 vss 5f
cwbpt bpt vss 5f
cwbn9 bn9 vss 5f
cwbn8 bn8 vss 5f
cwbn7 bn7 vss 5f
cwbn6 bn6 vss 5f
cwbn5 bn5 vss 5f
cwbn4 bn4 vss 5f
cwbn3 bn3 vss 5f
cwbn2 bn2 vss 5f
cwbn1 bn1 vss 5f
cwbn0 bn0 vss 5f
cwbnt bnt vss 5f

.ends giebel_sar
