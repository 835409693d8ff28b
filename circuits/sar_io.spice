* GATES
* A PMOS that is off in power-down is given lp=0.35u. At ff and 125 C it leaks 2.1 nA per um instead of 15 nA at 0.13u,
* and keeps 45% of its drive at ss.
.subckt sar_io_inv in out vdd vss wp=0.3u lp=0.13u wn=0.3u
xp out in vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6} $ 0.3u leaks as much as 0.15u
.ends sar_io_inv

* output held high in power-down
.subckt sar_io_inv_stack in out vdd vss wp=0.3u wn=0.3u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xna out in mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.2e-6} ad={wn*0.34e-6} ps={2*wn+0.4e-6} pd={2*wn+0.68e-6} $ off pair leaks a quarter of one device at half the drive
xnb mid in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.2e-6} ps={2*wn+0.68e-6} pd={2*wn+0.4e-6}
.ends sar_io_inv_stack

* both inputs low in power-down
.subckt sar_io_nand a b out vdd vss wp=0.3u wn=0.3u
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.2e-6} ad={wn*0.34e-6} ps={2*wn+0.4e-6} pd={2*wn+0.68e-6}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.2e-6} ps={2*wn+0.68e-6} pd={2*wn+0.4e-6}
.ends sar_io_nand

* The PD side of the pull-down is stacked twice. The running clock keeps the upper device on half the time,
* so a plain NAND would leave one device off alone.
.subckt sar_io_clock_gate clk pdb out vdd vss
xpc out clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppd out pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc out clk mid1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.1p ad=0.17p ps=1.4u pd=1.68u $ three in series for a light clkn load
xnpd1 mid1 pdb mid2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.1p ad=0.1p ps=1.4u pd=1.4u
xnpd2 mid2 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.1p ps=1.68u pd=1.4u
.ends sar_io_clock_gate

* b high and a low in power-down
.subckt sar_io_nor a b out vdd vss wp=0.5u wn=0.3u
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.35u as={wp*0.34e-6} ad={wp*0.2e-6} ps={2*wp+0.68e-6} pd={2*wp+0.4e-6} $ the only off device
xpa out a mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.2e-6} ad={wp*0.34e-6} ps={2*wp+0.4e-6} pd={2*wp+0.68e-6}
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
.ends sar_io_nor

* isolated output, high only when the logic drives high and the macro is powered up
.subckt sar_io_iso in pdb out vdd vss wp=0.5u wn=0.3u wnand=0.3u
xnand in pdb outb vdd vss sar_io_nand wn={wnand}
xinv outb out vdd vss sar_io_inv wp={wp} lp=0.35u wn={wn}
.ends sar_io_iso

.subckt sar_io clk_pin pd_pin clkg rst vddl
+ trk_l tps_l drv_l cen_l settled_l ready_l valid_l
+ dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ trk trkb tps en enb clkc biasen biasenb fast fastb
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ready
+ vdd vss

* PD AND CLK INPUTS
xpd1 pd_pin pdb vdd vss sar_io_inv wp=0.5u lp=0.35u $ about 30 fF of isolation gates, timing relaxed
xpd2 pdb pdi vdd vss sar_io_inv_stack wp=1u wn=0.6u $ about 90 fF of header gate, the header turns on within a few ns of PD
* clock blocked at the input in power-down
xclkgate clk_pin pdb clkn vdd vss sar_io_clock_gate
xclkg clkn clkg vdd vss sar_io_inv wp=1u lp=0.35u wn=0.5u $ 30 fF of logic clock in 0.6 ns at ss

* VDDL HEADER AND CLAMP
* 0.5 kOhm on at ss: with the decap, VDDL reaches 90% 35 ns after PD at ss. L=0.25u leaks 16 nA at ff, 125 C, where
* a 0.13u pair of the same Ron leaks 36 nA.
xhdr1 hmid pdi vdd vdd sg13_lv_pmos w=16u l=0.25u as=5.44p ad=3.2p ps=32.68u pd=32.4u
xhdr2 vddl pdi hmid vdd sg13_lv_pmos w=16u l=0.25u as=3.2p ad=5.44p ps=32.4u pd=32.68u
xclamp vddl pdi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes VDDL below 10% of VDD 68 ns after PD rises at ss
* Decap carries the logic and the gate stages through each clock edge. With 0.5 pF of MIM, VDDL fell 16% at slow, and
* with half of this decap 7.4% at fast, where an edge draws most charge; this size is for 5% at every corner (design
* notes, VDDL droop). A PMOS in inversion, gate on VSS and channel on VDDL: 19.8 pF at typ in 1600 um2, where MIM
* would take 13200 um2. L=2u keeps the channel's RC near 0.1 ns. Its gate leaks about 130 nA at typ, 1/5 of an NMOS of
* the same area, and nothing in power-down, where VDDL is clamped to VSS.
xcvddl vddl vss vddl vddl sg13_lv_pmos w=10u l=2u m=80 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* RESET RELEASE
* The detector trips with VDDL at 0.68 of VDD at ss on VDDL's 35 ns ramp. The weak NMOS stack sets the trip and leaks
* 0.4 nA in power-down.
xdetp det vddl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdetn1 det vddl detmid1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xdetn2 detmid1 vddl detmid2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
xdetn3 detmid2 vddl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=1.0u
* release comes 62 ns after PD at ff and 164 ns at ss, against a VDDL rise to 90% of 31 to 35 ns
xrdel det detrc vss rhigh w=0.5u l=120u
xcdel detrc vss cap_cmim w=10u l=10u mm_ok=1
* Recharge the delay at once in power-down. Otherwise a short PD pulse leaves detrc low and the next release comes
* before VDDL is up.
xdelreset detrc pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Schmitt trigger on the slow RC node, so that noise cannot bounce rst and its edge stays sharp
xschp1 schp detrc vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.06p ps=1.28u pd=1.0u $ off in power-down, 0.6 nA
xschp2 vddok detrc schp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xschn2 vddok detrc schn vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xschn1 schn detrc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=1.0u
xschfp schp vddok vss vdd sg13_lv_pmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xschfn1 schn vddok schf vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u $ stacked, holds the whole supply in power-down
xschfn2 schf vddok vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=1.0u pd=1.28u
xrst vddok pdb rst vdd vss sar_io_nand wp=0.5u wn=0.4u $ 20 fF of logic reset in 0.8 ns at ss

* CONTROL ISOLATION
xitrk trk_l pdb trk vdd vss sar_io_iso wp=6.5u wn=2u wnand=1u $ 255 fF of sampling gates in 0.9 ns at ss
xitrkb trk trkb vdd vss sar_io_inv_stack wp=2u wn=1.6u $ 139 fF in 0.85 ns
* The top-plate switches stay on through power-down, where sar_bias holds VCM at VSS, so the plates cannot float.
* Floating, they would charge above VCM from the preamp's gate current, and at ss, 1.08 V, -40 C the switches
* cannot return a plate from there within the first track.
xitpsn tps_l pdi tpsn vdd vss sar_io_nor
xitps tpsn tps vdd vss sar_io_inv_stack wp=0.6u wn=0.6u $ 16 fF, high in power-down
xidrv drv_l pdb en vdd vss sar_io_iso wp=2u wn=0.6u wnand=0.5u $ every leg enable of sar_driver, 1.05 ns edge at slow
xidrvb en enb vdd vss sar_io_inv_stack wp=1u wn=1.2u $ 1.16 ns edge at slow
xicen cen_l clkg clkc vdd vss sar_io_iso wp=1.5u wn=0.6u $ up to 50 fF of StrongARM clock in 0.75 ns
xbias1 pdb biasenb vdd vss sar_io_inv_stack $ 10 fF of bias switches, timing relaxed
xbias2 biasenb biasen vdd vss sar_io_inv lp=0.35u
xfast settled_l pdi fast vdd vss sar_io_nor $ 10 fF
xfastb fast fastb vdd vss sar_io_inv_stack wp=0.6u $ 20 fF of fast-start PMOS gate

* OUTPUT ISOLATION
* default sizes drive the 20 fF pin load in 0.8 ns at ss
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
