giebel-sar near transitions: inputs a fraction of an LSB beside the transitions at both ends and at the major carry
.include $ROOT/benches/fixture.spice

* A first conversion at the bottom of the range is not judged. Each judged input lies 0.1 to 0.2 LSB
* beside a transition and follows a step of half the range or more.
.param vd0 = {(8-511.5)*lsb}
.param vd1 = {(1023-512+0.1)*lsb}
.param vd2 = {(1-512-0.2)*lsb}
.param vd3 = {(512-512+0.15)*lsb}
.param vd4 = {(1023-512-0.15)*lsb}
.param vd5 = {(512-512-0.1)*lsb}
.param vd6 = {(1-512+0.2)*lsb}

* POWER-DOWN, RELEASED AT 0.2 US
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)

* INPUTS
* each input changes during the bit cycles of the frame before the one that converts it
vinp vinp 0 pwl(0 {0.45+vd0/2} 3.25u {0.45+vd0/2} 3.26u {0.45+vd1/2} 8.25u {0.45+vd1/2} 8.26u {0.45+vd2/2}
+ 13.25u {0.45+vd2/2} 13.26u {0.45+vd3/2} 18.25u {0.45+vd3/2} 18.26u {0.45+vd4/2}
+ 23.25u {0.45+vd4/2} 23.26u {0.45+vd5/2} 28.25u {0.45+vd5/2} 28.26u {0.45+vd6/2})
vinn vinn 0 pwl(0 {0.45-vd0/2} 3.25u {0.45-vd0/2} 3.26u {0.45-vd1/2} 8.25u {0.45-vd1/2} 8.26u {0.45-vd2/2}
+ 13.25u {0.45-vd2/2} 13.26u {0.45-vd3/2} 18.25u {0.45-vd3/2} 18.26u {0.45-vd4/2}
+ 23.25u {0.45-vd4/2} 23.26u {0.45-vd5/2} 28.25u {0.45-vd5/2} 28.26u {0.45-vd6/2})

* SOLVER
.include $ROOT/benches/release_steps.spice

* steps of up to 5 ns between edges, as in the codes deck
.tran 2n 36.4u 0 5n

.control
save valid xdut.tps vinp vinn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run
set wr_singlescale=0
wrdata codes.txt v(valid) v(xdut.tps) v(vinp) v(vinn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
