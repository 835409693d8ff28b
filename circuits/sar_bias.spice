.subckt sar_bias ibias vbp vcm en enb fast fastb vref vdd vss

* IBIAS INPUT
* series switch blocks the pin current in power-down
xsin ibias en nref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long diode for mirror matching, moderate inversion at 1 uA
xnref nref nref vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pulls the mirror gate low while the input switch is open
xnclamp nref enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PMOS REFERENCE FOR THE PREAMP TAIL
xnmir nmir nref vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsmir vbp en nmir vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the preamp tail unit, diode connected, 1 uA
xpref vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* holds the tail off in power-down
xpclamp vbp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VCM DIVIDER
* 2 x 200 kOhm, 2.25 uA from VREF. Only the top end is switched. In power-down the lower half holds VCM at VSS,
* and with it the top plates, whose switches sar_io keeps on there.
xpdiv vtop enb vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off with its gate 0.18 to 0.42 V above its source
xrtop vtop vcm vss rhigh w=0.5u l=60u
xrbot vcm vss vss rhigh w=0.5u l=60u

* FAST START SECTION
* 2 x 20 kOhm rppd gives 130 ns with the top plates; switches kept under 2% of the leg
xpfast ftop fastb vref vref sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrftop ftop vcm vss rppd w=0.5u l=38u
xrfbot vcm fbot vss rppd w=0.5u l=38u
xnfast fbot fast vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* VCM DECAP
xcvcm1 vcm vss cap_cmim w=23u l=23u
xcvcm2 vcm vss cap_cmim w=23u l=23u
.ends sar_bias
