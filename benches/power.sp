giebel-sar power: three conversions at 200 kS/s
.include $ROOT/benches/fixture.spice

vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
vinp vinp 0 {0.45+(722-511.5)*lsb/2}
vinn vinn 0 {0.45-(722-511.5)*lsb/2}

* frames start at 1.25 us, so three whole frames follow the first
.tran 2n 21.3u

.control
save vvdd#branch vvref#branch vibias#branch
run
set wr_singlescale=0
wrdata power.txt i(vvdd) i(vvref) i(vibias)
.endc
.end
