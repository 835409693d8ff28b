giebel-sar power: two conversions at 200 kS/s, logic on kit cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/sar_ctrl.spice
.include $ROOT/benches/fixture_chip.spice

* INPUTS
* PD falls at 0.2 us and frames start at 0.89 us, on the second clock edge after the logic's reset comes free at
* every corner; the input changes during the bit cycles of the first frame. giebel/power.py sets both codes.
.param vd0 = {(722-511.5)*lsb}
.param vd1 = {(137-511.5)*lsb}

vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
vinp vinp 0 pwl(0 {0.45+vd0/2} 3.25u {0.45+vd0/2} 3.26u {0.45+vd1/2})
vinn vinn 0 pwl(0 {0.45-vd0/2} 3.25u {0.45-vd0/2} 3.26u {0.45-vd1/2})

* SOLVER
* The logic's reset comes free between 0.26 us (fast) and 0.37 us (slow), where sar_io's Schmitt trigger switches.
* With the kit cells on VDDL, ngspice took a 2 ns step across that trip at slow and stopped with 'timestep too small'.
* This source drives nothing in the macro: the corners of its 500 pulses put a breakpoint every 0.1 ns from 0.22 to
* 0.42 us, so that the solver crosses the trip in short steps. That is numerics; rst falls in 0.2 to 0.3 ns
* and does not bounce. (A pulse of zero width gave ngspice 45 no breakpoints after the first few.)
vsteps steps 0 pulse(0 1 0.22u 0.1n 0.1n 0.1n 0.4n 500)
rsteps steps 0 1meg

* the second conversion's code is read half a period after its VALID, at 10.89 us, where the third frame starts
.tran 2n 11u

.control
save vvdd#branch vvref#branch vibias#branch valid xdut.tps xdut.vddl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run
set wr_singlescale=0
wrdata power.txt i(vvdd) i(vvref) i(vibias) v(valid) v(xdut.tps) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.vddl)
.endc
.end
