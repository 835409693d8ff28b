.subckt sar_sample inp inn topp topn vcm bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt trk trkb tps vdd vss

* Gate widths follow each bit line's load (its units plus 20 fF of wire), so every line settles
* with the same time constant. The NMOS use L = 0.4 um, whose lower threshold (reverse short-channel
* effect) closes the gap between NMOS and PMOS conduction at ss, 1.08 V, -40 C. The PMOS use
* L = 0.15 um, the length that needed the least gate area to close the gap. Narrow sg13_lv
* devices have a higher threshold, so the gates below bit 8 are widened beyond their share until
* their time constants at ss match those of bits 9 and 8 over the 0.55 to 0.65 V gap.

* P SIDE BOTTOM-PLATE GATES
xnp9 bp9 trk inp vss sg13_lv_nmos w=12.57u l=0.4u ng=2 as=4.274p ad=2.388p ps=26.5u pd=13.33u $ 512 units
xpp9 bp9 trkb inp vdd sg13_lv_pmos w=26.12u l=0.15u ng=8 as=5.942p ad=4.963p ps=36.29u pd=29.16u $ 512 units
xnp8 bp8 trk inp vss sg13_lv_nmos w=6.33u l=0.4u as=2.152p ad=2.152p ps=13.34u pd=13.34u $ 256 units
xpp8 bp8 trkb inp vdd sg13_lv_pmos w=13.16u l=0.15u ng=4 as=3.487p ad=2.5p ps=21.86u pd=14.68u $ 256 units
xnp7 bp7 trk inp vss sg13_lv_nmos w=4.02u l=0.4u as=1.367p ad=1.367p ps=8.72u pd=8.72u $ 128 units, x1.25 for narrow width
xpp7 bp7 trkb inp vdd sg13_lv_pmos w=6.68u l=0.15u ng=2 as=2.271p ad=1.269p ps=14.72u pd=7.44u $ 128 units
xnp6 bp6 trk inp vss sg13_lv_nmos w=2.65u l=0.4u as=0.901p ad=0.901p ps=5.98u pd=5.98u $ 64 units, x1.6 for narrow width
xpp6 bp6 trkb inp vdd sg13_lv_pmos w=3.44u l=0.15u as=1.17p ad=1.17p ps=7.56u pd=7.56u $ 64 units
xnp5 bp5 trk inp vss sg13_lv_nmos w=1.66u l=0.4u as=0.5644p ad=0.5644p ps=4u pd=4u $ 32 units, x1.9 for narrow width
xpp5 bp5 trkb inp vdd sg13_lv_pmos w=1.91u l=0.15u as=0.6494p ad=0.6494p ps=4.5u pd=4.5u $ 32 units, x1.05 for narrow width
xnp4 bp4 trk inp vss sg13_lv_nmos w=1.07u l=0.4u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u $ 16 units, x2.2 for narrow width
xpp4 bp4 trkb inp vdd sg13_lv_pmos w=1.11u l=0.15u as=0.3774p ad=0.3774p ps=2.9u pd=2.9u $ 16 units, x1.1 for narrow width
xnp3 bp3 trk inp vss sg13_lv_nmos w=0.75u l=0.4u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 8 units, x2.6 for narrow width
xpp3 bp3 trkb inp vdd sg13_lv_pmos w=0.75u l=0.15u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 8 units, x1.25 for narrow width
xnp2 bp2 trk inp vss sg13_lv_nmos w=0.58u l=0.4u as=0.1972p ad=0.1972p ps=1.84u pd=1.84u $ 4 units, x3 for narrow width
xpp2 bp2 trkb inp vdd sg13_lv_pmos w=0.56u l=0.15u as=0.1904p ad=0.1904p ps=1.8u pd=1.8u $ 4 units, x1.4 for narrow width
xnp1 bp1 trk inp vss sg13_lv_nmos w=0.46u l=0.4u as=0.1564p ad=0.1564p ps=1.6u pd=1.6u $ 2 units, x3.2 for narrow width
xpp1 bp1 trkb inp vdd sg13_lv_pmos w=0.45u l=0.15u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 2 units, x1.5 for narrow width
xnp0 bp0 trk inp vss sg13_lv_nmos w=0.38u l=0.4u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u $ 1 unit, x3.2 for narrow width
xpp0 bp0 trkb inp vdd sg13_lv_pmos w=0.37u l=0.15u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u $ 1 unit, x1.5 for narrow width
xnpt bpt trk inp vss sg13_lv_nmos w=0.38u l=0.4u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u $ 1 unit, x3.2 for narrow width
xppt bpt trkb inp vdd sg13_lv_pmos w=0.37u l=0.15u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u $ 1 unit, x1.5 for narrow width

* N SIDE BOTTOM-PLATE GATES
xnn9 bn9 trk inn vss sg13_lv_nmos w=12.57u l=0.4u ng=2 as=4.274p ad=2.388p ps=26.5u pd=13.33u $ 512 units
xpn9 bn9 trkb inn vdd sg13_lv_pmos w=26.12u l=0.15u ng=8 as=5.942p ad=4.963p ps=36.29u pd=29.16u $ 512 units
xnn8 bn8 trk inn vss sg13_lv_nmos w=6.33u l=0.4u as=2.152p ad=2.152p ps=13.34u pd=13.34u $ 256 units
xpn8 bn8 trkb inn vdd sg13_lv_pmos w=13.16u l=0.15u ng=4 as=3.487p ad=2.5p ps=21.86u pd=14.68u $ 256 units
xnn7 bn7 trk inn vss sg13_lv_nmos w=4.02u l=0.4u as=1.367p ad=1.367p ps=8.72u pd=8.72u $ 128 units, x1.25 for narrow width
xpn7 bn7 trkb inn vdd sg13_lv_pmos w=6.68u l=0.15u ng=2 as=2.271p ad=1.269p ps=14.72u pd=7.44u $ 128 units
xnn6 bn6 trk inn vss sg13_lv_nmos w=2.65u l=0.4u as=0.901p ad=0.901p ps=5.98u pd=5.98u $ 64 units, x1.6 for narrow width
xpn6 bn6 trkb inn vdd sg13_lv_pmos w=3.44u l=0.15u as=1.17p ad=1.17p ps=7.56u pd=7.56u $ 64 units
xnn5 bn5 trk inn vss sg13_lv_nmos w=1.66u l=0.4u as=0.5644p ad=0.5644p ps=4u pd=4u $ 32 units, x1.9 for narrow width
xpn5 bn5 trkb inn vdd sg13_lv_pmos w=1.91u l=0.15u as=0.6494p ad=0.6494p ps=4.5u pd=4.5u $ 32 units, x1.05 for narrow width
xnn4 bn4 trk inn vss sg13_lv_nmos w=1.07u l=0.4u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u $ 16 units, x2.2 for narrow width
xpn4 bn4 trkb inn vdd sg13_lv_pmos w=1.11u l=0.15u as=0.3774p ad=0.3774p ps=2.9u pd=2.9u $ 16 units, x1.1 for narrow width
xnn3 bn3 trk inn vss sg13_lv_nmos w=0.75u l=0.4u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 8 units, x2.6 for narrow width
xpn3 bn3 trkb inn vdd sg13_lv_pmos w=0.75u l=0.15u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 8 units, x1.25 for narrow width
xnn2 bn2 trk inn vss sg13_lv_nmos w=0.58u l=0.4u as=0.1972p ad=0.1972p ps=1.84u pd=1.84u $ 4 units, x3 for narrow width
xpn2 bn2 trkb inn vdd sg13_lv_pmos w=0.56u l=0.15u as=0.1904p ad=0.1904p ps=1.8u pd=1.8u $ 4 units, x1.4 for narrow width
xnn1 bn1 trk inn vss sg13_lv_nmos w=0.46u l=0.4u as=0.1564p ad=0.1564p ps=1.6u pd=1.6u $ 2 units, x3.2 for narrow width
xpn1 bn1 trkb inn vdd sg13_lv_pmos w=0.45u l=0.15u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 2 units, x1.5 for narrow width
xnn0 bn0 trk inn vss sg13_lv_nmos w=0.38u l=0.4u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u $ 1 unit, x3.2 for narrow width
xpn0 bn0 trkb inn vdd sg13_lv_pmos w=0.37u l=0.15u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u $ 1 unit, x1.5 for narrow width
xnnt bnt trk inn vss sg13_lv_nmos w=0.38u l=0.4u as=0.1292p ad=0.1292p ps=1.44u pd=1.44u $ 1 unit, x3.2 for narrow width
xpnt bnt trkb inn vdd sg13_lv_pmos w=0.37u l=0.15u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u $ 1 unit, x1.5 for narrow width

* TOP-PLATE SWITCHES
* At ss, 1.08 V, -40 C the switches have only 0.63 V of gate-source voltage at VCM, close to their
* threshold, so their width is set by the top plates' return to VCM after a full-scale step within
* the 2.5T track. Two devices in series leak only about a tenth more at ff, 125 C than three of the
* same resistance, for less than half the gate load on tps. A longer L would leak more. A PMOS half
* would barely conduct at VCM at ss and would add n-well leakage to the top plate, so the switches
* have no complement. Both top plates sit at VCM when the switches open, so their charge injection
* is common mode and needs no dummies.
xtp1 vcm tps topp_stack vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 10.8 kOhm for the stack at ss
xtp2 topp_stack tps topp vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

xtn1 vcm tps topn_stack vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 10.8 kOhm for the stack at ss
xtn2 topn_stack tps topn vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

.ends
