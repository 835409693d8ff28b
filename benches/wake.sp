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

* long power-down: VCM and the top plates start discharged
.ic v(xdut.vcm)=0 v(xdut.topp)=0 v(xdut.topn)=0

* Steps stay within 2 ns. With up to 5 ns the reset release came 7 ns earlier in one case than in the probe, at
* slow, and that case missed its phase.
.tran 2n {wake_stop}

.control
save pd xdut.rst valid ready xdut.tps dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ xdut.trk xdut.trkb xdut.en xdut.enb xdut.clkc xdut.fast xdut.clkg
run
set wr_singlescale=0
wrdata wake.txt v(pd) v(xdut.rst) v(valid) v(ready) v(xdut.tps) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.trk) v(xdut.trkb) v(xdut.en) v(xdut.enb)
+ v(xdut.clkc) v(xdut.fast) v(xdut.clkg)
.endc
.end
