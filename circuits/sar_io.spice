* PMOS off in power-down take lp=0.35u: at ff, 125 C they leak 2.1 nA per um against 15 nA at 0.13u, for 0.45 of the drive
.subckt sar_io_inv in out vdd vss wp=0.3u lp=0.13u wn=0.3u
xp out in vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends sar_io_inv

* outputs held high in power-down: the stacked NMOS pair leaks a quarter of one device
.subckt sar_io_inv_stack in out vdd vss wp=0.3u wn=0.3u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xna out in mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.2e-6} ad={wn*0.34e-6} ps={2*wn+0.4e-6} pd={2*wn+0.68e-6}
xnb mid in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.2e-6} ps={2*wn+0.68e-6} pd={2*wn+0.4e-6}
.ends sar_io_inv_stack

* both inputs are low in power-down, so the NMOS pair is off as a stack
.subckt sar_io_nand a b out vdd vss wp=0.3u wn=0.3u
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.2e-6} ad={wn*0.34e-6} ps={2*wn+0.4e-6} pd={2*wn+0.68e-6}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.2e-6} ps={2*wn+0.68e-6} pd={2*wn+0.4e-6}
.ends sar_io_nand

* input b is high in power-down and input a low, so only the b PMOS is off; it takes the long L
.subckt sar_io_nor a b out vdd vss wp=0.5u wn=0.3u
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.35u as={wp*0.34e-6} ad={wp*0.2e-6} ps={2*wp+0.68e-6} pd={2*wp+0.4e-6}
xpa out a mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.2e-6} ad={wp*0.34e-6} ps={2*wp+0.4e-6} pd={2*wp+0.68e-6}
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends sar_io_nor

* isolated output: high only when the logic drives high and the macro is powered up
.subckt sar_io_iso in pdb out vdd vss wp=0.5u wn=0.3u wnand=0.3u
xnand in pdb outb vdd vss sar_io_nand wn={wnand}
xinv outb out vdd vss sar_io_inv wp={wp} lp=0.35u wn={wn}
.ends sar_io_iso

.subckt sar_io clk_pin pd_pin clkg rst vddl
+ trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ trk trkb tps tpsb en enb clkc biasen biasenb fast fastb
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready
+ vdd vss

* PD AND CLK INPUTS
xpd1 pd_pin pdb vdd vss sar_io_inv wp=0.5u lp=0.35u $ 30 fF of isolation gates in about 1.5 ns at ss
xpd2 pdb pdi vdd vss sar_io_inv_stack wp=1u wn=1u $ header gate, 90 fF, in about 1 ns at ss
* clock blocked at the input in power-down
xclkgate clk_pin pdb clkn vdd vss sar_io_nand wn=0.3u
xclkg clkn clkg vdd vss sar_io_inv wp=1.5u lp=0.35u wn=0.6u $ 40 fF of logic clock in 0.7 ns at ss

* VDDL HEADER AND CLAMP
* 0.5 kOhm on at ss for the driver gate stages; L=0.25u halves the off-state leakage of the 0.13u pair at the same Ron
xhdr1 hmid pdi vdd vdd sg13_lv_pmos w=16u l=0.25u as=5.44p ad=3.2p ps=32.68u pd=32.4u
xhdr2 vddl pdi hmid vdd sg13_lv_pmos w=16u l=0.25u as=3.2p ad=5.44p ps=32.4u pd=32.68u
xclamp vddl pdi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties VDDL within a few ns
* decap carries the gate stages through each trial edge
xcvddl vddl vss cap_cmim w=18u l=18u mm_ok=1

* RESET RELEASE
* detector trips once VDDL is within about |VTP| of VDD; the weak NMOS stack pushes the trip up and leaks 0.3 nA in power-down
xdetp det vddl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdetn1 det vddl detmid1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xdetn2 detmid1 vddl detmid2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
xdetn3 detmid2 vddl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=1.0u
* RC delay so the synchroniser sees a settled VDDL
xrdel det detrc vss rhigh w=0.5u l=150u
xcdel detrc vss cap_cmim w=10u l=10u mm_ok=1
* recharges the delay at once in power-down, so a short PD pulse still gets the whole delay on release
xdelreset detrc pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Schmitt trigger on the slow RC node, so supply noise cannot bounce the release and rst falls sharply
xschp1 schp detrc vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.06p ps=1.28u pd=1.0u $ long L, off in power-down
xschp2 vddok detrc schp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xschn2 vddok detrc schn vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xschn1 schn detrc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=1.0u
xschfp schp vddok vss vdd sg13_lv_pmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
* feedback NMOS stacked because it holds the full supply in power-down
xschfn1 schn vddok schf vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
xschfn2 schf vddok vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xrst vddok pdb rst vdd vss sar_io_nand wp=0.5u wn=0.5u $ 20 fF of logic reset in under 1 ns

* CONTROL ISOLATION
xitrk trk_l pdb trk vdd vss sar_io_iso wp=6u wn=2u wnand=0.6u $ 255 fF of sampling gates in 1 ns at ss
xitrkb trk trkb vdd vss sar_io_inv_stack wp=2u wn=2u $ 139 fF
xitps tps_l pdb tps vdd vss sar_io_iso wp=0.6u $ 16 fF
xitpsb tps tpsb vdd vss sar_io_inv_stack
xidrv drv_l pdb en vdd vss sar_io_iso wp=1.5u wn=0.6u $ 60 fF of driver enables
xidrvb en enb vdd vss sar_io_inv_stack wp=1u wn=1u
xicen cen_l clkg clkc vdd vss sar_io_iso wp=1.5u wn=0.6u $ up to 50 fF of StrongARM clock
xbias1 pdb biasenb vdd vss sar_io_inv_stack
xbias2 biasenb biasen vdd vss sar_io_inv lp=0.35u
xfast settled_l pdi fast vdd vss sar_io_nor
xfastb fast fastb vdd vss sar_io_inv_stack wp=0.6u $ 20 fF fast-start PMOS gate

* OUTPUT ISOLATION
* default iso sizes drive the 20 fF pin load in about 0.7 ns at ss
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
