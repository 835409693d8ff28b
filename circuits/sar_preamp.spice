.subckt sar_preamp inp inn outp outn vbp en vdd vss

* TAIL
* four copies of the bias diode's unit for 4 uA, 0.20 V across them at ss, 1.08 V, -40 C
xtail1 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 8 um fingers, because fingers above about 20 um need more gate drive in the kit's model
xtail2 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtail3 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtail4 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* INPUT PAIR
* bulk on the tail, so no body effect eats the tail headroom
xinputp outn inp tail tail sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 32 um2 for 0.64 mV pair offset sigma, weak inversion at 2 uA
xinputn outp inn tail tail sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* LOADS
* two diode units and one cross-coupled unit a side triple the diode-only gain without hysteresis
xdiodep1 outp outp footp vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow, so low gm/I keeps load offset and noise small
xdiodep2 outp outp footp vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrossp outp outn footp vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdioden1 outn outn footn vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdioden2 outn outn footn vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrossn outn outp footn vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POWER-DOWN
* stacked series switches cut every path from VDD and leak 1.6 nA a leg at ff, 125 C
xfootp footp en stackp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few mV at 2 uA
xstackp stackp en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfootn footn en stackn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstackn stackn en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xparkp outp en vdd vdd sg13_lv_pmos w=0.22u l=0.13u as=0.075p ad=0.075p ps=1.12u pd=1.12u $ minimum, only holds the latch inputs high
xparkn outn en vdd vdd sg13_lv_pmos w=0.22u l=0.13u as=0.075p ad=0.075p ps=1.12u pd=1.12u

.ends sar_preamp
