giebel-sar wake: power-down, then the first conversion after release
.include $ROOT/benches/fixture.spice

* WAKE CASE
* giebel/wake.py sets the release from a probe run's reset delay and clock edges, and a shorter stop for the probe
.param wake_release = 1u
.param wake_stop = 12u
.param wake_code = 8
.param wake_vdiff = {(wake_code-511.5)*lsb}

vpd pd_source 0 pwl(0 {vdd} {wake_release} {vdd} {wake_release+0.5n} 0)
vinp vinp 0 {0.45+wake_vdiff/2}
vinn vinn 0 {0.45-wake_vdiff/2}

* LONG POWER-DOWN
* No initial condition: the run starts from the operating point with PD high, where the power-down holds or
* leakage sets every node. On a floating node the configuration's 1e12 Ohm shunts are as strong as the leakage
* and set its voltage, and a chip has none, so this bench takes ten times less.
.option rshunt=1e13

* SOLVER
* The logic's reset comes free 60 to 165 ns after the release, where sar_io's Schmitt trigger switches. A 2 ns step
* across that trip stopped one case at slow with 'timestep too small'. This source drives nothing in the macro: its
* corners put a breakpoint at least every 0.9 ns from 40 to 240 ns after the release, in the probe and in every case.
vsteps steps 0 pulse(0 1 {wake_release+40n} 0.9n 0.9n 0.2n 2n 100)
rsteps steps 0 1meg

* Steps stay within 2 ns. With up to 5 ns the reset release came 7 ns earlier in one case than in the probe, at
* slow, and that case missed its phase.
.tran 2n {wake_stop}

.control
save pd xdut.rst valid ready xdut.tps dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ xdut.trk xdut.trkb xdut.en xdut.enb xdut.clkc xdut.fast xdut.clkg xdut.topp xdut.topn xdut.vcm
run
set wr_singlescale=0
wrdata wake.txt v(pd) v(xdut.rst) v(valid) v(ready) v(xdut.tps) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.trk) v(xdut.trkb) v(xdut.en) v(xdut.enb)
+ v(xdut.clkc) v(xdut.fast) v(xdut.clkg) v(xdut.topp) v(xdut.topn) v(xdut.vcm)
.endc
.end
