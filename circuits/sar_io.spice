.subckt sar_io_inv in out vdd vss wp=0.3u wn=0.15u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends sar_io_inv

.subckt sar_io_nand a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb out b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna out a mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=0.9u pd=1.28u
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=0.9u
.ends sar_io_nand

.subckt sar_io_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.12p ps=1.88u pd=1.0u
xpb out b mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.12p ad=0.204p ps=1.0u pd=1.88u
xna out a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb out b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sar_io_nor

* isolated output: high only when the logic drives high and the macro is powered up
.subckt sar_io_iso in pdb out vdd vss wp=0.6u wn=0.3u
xnand in pdb outb vdd vss sar_io_nand
xinv outb out vdd vss sar_io_inv wp={wp} wn={wn}
.ends sar_io_iso

.subckt sar_io clk_pin pd_pin clkg rst vddl
+ trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ trk trkb tps tpsb en enb clkc biasen biasenb fast fastb
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready
+ vdd vss

* PD AND CLK INPUTS
xpd1 pd_pin pdb vdd vss sar_io_inv wp=1u wn=0.5u
xpd2 pdb pdi vdd vss sar_io_inv wp=2u wn=1u
xclk1 clk_pin clkn vdd vss sar_io_inv wp=1u wn=0.5u
* clock blocked at the input in power-down
xclkg clkn pdi clkg vdd vss sar_io_nor

* VDDL HEADER AND CLAMP
* stacked to cut the off-state leakage, 0.5 kOhm on for the driver gate stages
xhdr1 hmid pdi vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=2p ps=20.68u pd=10.4u
xhdr2 vddl pdi hmid vdd sg13_lv_pmos w=10u l=0.13u as=2p ad=3.4p ps=10.4u pd=20.68u
xclamp vddl pdi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* decap carries the gate stages through each trial edge
xcvddl vddl vss cap_cmim w=18u l=18u

* RESET RELEASE
* detector trips high, near VDD - |VTP|, so VDDL is almost up before the delay starts
xdetp det vddl vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdetn det vddl vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about 75 ns at tt and 105 ns at ss, so the synchroniser sees a settled VDDL
xrdel det detrc vss rhigh w=0.5u l=150u
xcdel detrc vss cap_cmim w=10u l=10u
xdok detrc vddok vdd vss sar_io_inv
xrst vddok pdb rst vdd vss sar_io_nand

* CONTROL ISOLATION
xitrk trk_l pdb trk vdd vss sar_io_iso wp=4u wn=2u
xitrkb trk trkb vdd vss sar_io_inv wp=4u wn=2u
xitps tps_l pdb tps vdd vss sar_io_iso wp=1u wn=0.5u
xitpsb tps tpsb vdd vss sar_io_inv wp=1u wn=0.5u
xidrv drv_l pdb en vdd vss sar_io_iso wp=2u wn=1u
xidrvb en enb vdd vss sar_io_inv wp=2u wn=1u
xicen cen_l clkg clkc vdd vss sar_io_iso wp=2u wn=1u
xbias1 pdb biasenb vdd vss sar_io_inv wp=1u wn=0.5u
xbias2 biasenb biasen vdd vss sar_io_inv wp=1u wn=0.5u
xfast settled_l pdi fast vdd vss sar_io_nor
xfastb fast fastb vdd vss sar_io_inv wp=1u wn=0.5u

* OUTPUT ISOLATION
xo9 dl9 pdb dout9 vdd vss sar_io_iso
xo8 dl8 pdb dout8 vdd vss sar_io_iso
xo7 dl7 pdb dout7 vdd vss sar_io_iso
xo6 dl6 pdb dout6 vdd vss sar_io_iso
xo5 dl5 pdb dout5 vdd vss sar_io_iso
xo4 dl4 pdb dout4 vdd vss sar_io_iso
xo3 dl3 pdb dout3 vdd vss sar_io_iso
xo2 dl2 pdb dout2 vdd vss sar_io_iso
xo1 dl1 pdb dout1 vdd vss sar_io_iso
xo0 dl0 pdb dout0 vdd vss sar_io_iso
xovalid valid_l pdb valid vdd vss sar_io_iso
xoready ready_l pdb ready vdd vss sar_io_iso
.ends sar_io
