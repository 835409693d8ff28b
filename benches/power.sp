giebel-sar power: three conversions at 200 kS/s, logic on kit cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/sar_ctrl.spice
.include $ROOT/benches/fixture_chip.spice

* INPUTS
* frames start at 1.25 us, and each input changes during the bit cycles of the frame before the one that converts it
.param vd0 = {(722-511.5)*lsb}
.param vd1 = {(137-511.5)*lsb}
.param vd2 = {(886-511.5)*lsb}

vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
vinp vinp 0 pwl(0 {0.45+vd0/2} 3.25u {0.45+vd0/2} 3.26u {0.45+vd1/2} 8.25u {0.45+vd1/2} 8.26u {0.45+vd2/2})
vinn vinn 0 pwl(0 {0.45-vd0/2} 3.25u {0.45-vd0/2} 3.26u {0.45-vd1/2} 8.25u {0.45-vd1/2} 8.26u {0.45-vd2/2})

* With the kit cells the run stopped with 'timestep too small' where the reset release's Schmitt trigger switches.
* Nodes settled to 10 uV carried it through at 2 ns steps, where no larger step or other tolerance tried did.
.option vntol=1e-5

* the third conversion's code is read half a period after its VALID, at 16.25 us
.tran 2n 16.3u

.control
save vvdd#branch vvref#branch vibias#branch valid xdut.tps dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run
set wr_singlescale=0
wrdata power.txt i(vvdd) i(vvref) i(vibias) v(valid) v(xdut.tps) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
