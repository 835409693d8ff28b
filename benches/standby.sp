giebel-sar standby: power-down current with CLK running, logic on kit cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/sar_ctrl.spice
.include $ROOT/benches/fixture_chip.spice

* INPUT CASE
* an input at 0 V with its bit lines left at VREF is the worst leakage path
.param standby_inp = 0
.param standby_inn = 0.9

vpd pd_source 0 {vdd}
vinp vinp 0 {standby_inp}
vinn vinn 0 {standby_inn}

.tran 5n 6u

.control
save vvdd#branch vvref#branch vibias#branch
run
set wr_singlescale=0
wrdata standby.txt i(vvdd) i(vvref) i(vibias)
.endc
.end
