giebel-sar codes: eight fixed differential inputs on the whole circuit
.include $ROOT/benches/fixture.spice

* first conversion unjudged, then the eight inputs, each after a step of 375 LSB or more
.param vd0 = {(1015-511.5)*lsb}
.param vd1 = {(8-511.5)*lsb}
.param vd2 = {(1015-511.5)*lsb}
.param vd3 = {(511-511.5)*lsb}
.param vd4 = {(886-511.5)*lsb}
.param vd5 = {(301-511.5)*lsb}
.param vd6 = {(722-511.5)*lsb}
.param vd7 = {(137-511.5)*lsb}
.param vd8 = {(512-511.5)*lsb}

* POWER-DOWN, RELEASED AT 0.2 US
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)

* INPUTS
* each input changes during the bit cycles of the frame before the one that converts it
vinp vinp 0 pwl(0 {0.45+vd0/2} 3.25u {0.45+vd0/2} 3.26u {0.45+vd1/2} 8.25u {0.45+vd1/2} 8.26u {0.45+vd2/2}
+ 13.25u {0.45+vd2/2} 13.26u {0.45+vd3/2} 18.25u {0.45+vd3/2} 18.26u {0.45+vd4/2}
+ 23.25u {0.45+vd4/2} 23.26u {0.45+vd5/2} 28.25u {0.45+vd5/2} 28.26u {0.45+vd6/2}
+ 33.25u {0.45+vd6/2} 33.26u {0.45+vd7/2} 38.25u {0.45+vd7/2} 38.26u {0.45+vd8/2})
vinn vinn 0 pwl(0 {0.45-vd0/2} 3.25u {0.45-vd0/2} 3.26u {0.45-vd1/2} 8.25u {0.45-vd1/2} 8.26u {0.45-vd2/2}
+ 13.25u {0.45-vd2/2} 13.26u {0.45-vd3/2} 18.25u {0.45-vd3/2} 18.26u {0.45-vd4/2}
+ 23.25u {0.45-vd4/2} 23.26u {0.45-vd5/2} 28.25u {0.45-vd5/2} 28.26u {0.45-vd6/2}
+ 33.25u {0.45-vd6/2} 33.26u {0.45-vd7/2} 38.25u {0.45-vd7/2} 38.26u {0.45-vd8/2})

* SOLVER
.include $ROOT/benches/release_steps.spice

* steps of up to 5 ns between edges; 2 ns gave the same codes at typ and took 22% more time points
.tran 2n 46.4u 0 5n

.control
save valid xdut.tps vinp vinn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run
set wr_singlescale=0
wrdata codes.txt v(valid) v(xdut.tps) v(vinp) v(vinn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
