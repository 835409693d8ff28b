sar_sample on-resistance, leakage and control load

* SUPPLY AND COMMON MODE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vvcm vcm 0 0.45
vhigh high 0 {vdd}

* ON-RESISTANCE OF THE BOTTOM-PLATE GATES
* Every bit line of a side is tied to one node that sits 1 mV above the input, so the current
* through the offset source is the side's whole gate conductance.
vin source 0 0
rinp source inp 1k
rinn source inn 1k
voffsetp bitsp inp 1m
voffsetn bitsn inn 1m
xon inp inn vcm vcm vcm
+ bitsp bitsp bitsp bitsp bitsp bitsp bitsp bitsp bitsp bitsp bitsp
+ bitsn bitsn bitsn bitsn bitsn bitsn bitsn bitsn bitsn bitsn bitsn
+ high 0 0 vdd 0 sar_sample

* TIME CONSTANT OF EACH BIT LINE
* P side only, each bit line through its own 1 mV source. Loads are the units at 5.15 fF plus
* 20 fF of wire.
rbits source bitsin 1k
vbit9 bit9 bitsin 1m
vbit8 bit8 bitsin 1m
vbit7 bit7 bitsin 1m
vbit6 bit6 bitsin 1m
vbit5 bit5 bitsin 1m
vbit4 bit4 bitsin 1m
vbit3 bit3 bitsin 1m
vbit2 bit2 bitsin 1m
vbit1 bit1 bitsin 1m
vbit0 bit0 bitsin 1m
vbitt bitt bitsin 1m
xbits bitsin bitsin vcm vcm vcm
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 bitt
+ bitsin bitsin bitsin bitsin bitsin bitsin bitsin bitsin bitsin bitsin bitsin
+ high 0 0 vdd 0 sar_sample

* ON-RESISTANCE OF THE TOP-PLATE SWITCHES
vtopp topp vcm 1m
vtopn topn vcm 1m
xtop vcm vcm topp topn vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ 0 high high vdd 0 sar_sample

* OFF STATE
* The P side holds its bit lines at 0.9 V over an input at 0 V and the N side the reverse.
* The top plates sit where codes 1015 and 8 leave them, 0.42 V from VCM.
vleakp sourcelow leakinp 0
vleakn sourcehigh leakinn 0
vsourcelow sourcelow 0 0
vsourcehigh sourcehigh 0 0.9
rleakp leakinp offinp 1k
rleakn leakinn offinn 1k
vbitshigh bitshigh 0 0.9
vbitslow bitslow 0 0
vplatelow platelow 0 0.03
vplatehigh platehigh 0 0.87
vleaktopp platelow offtopp 0
vleaktopn platehigh offtopn 0
xoff offinp offinn offtopp offtopn vcm
+ bitshigh bitshigh bitshigh bitshigh bitshigh bitshigh bitshigh bitshigh bitshigh bitshigh bitshigh
+ bitslow bitslow bitslow bitslow bitslow bitslow bitslow bitslow bitslow bitslow bitslow
+ 0 high 0 vdd 0 sar_sample

* CONTROL LOAD
* Gates turn on at 20 ns. Inputs at 0 V give the largest NMOS channel charge on trk, and
* inputs at 0.9 V the largest PMOS charge on trkb.
vtrklow trklow 0 pulse(0 {vdd} 20n 0.5n 0.5n 1u 2u)
vtrkblow trkblow 0 pulse({vdd} 0 20n 0.5n 0.5n 1u 2u)
vtpslow tpslow 0 pulse(0 {vdd} 20n 0.5n 0.5n 1u 2u)
vtrkhigh trkhigh 0 pulse(0 {vdd} 20n 0.5n 0.5n 1u 2u)
vtrkbhigh trkbhigh 0 pulse({vdd} 0 20n 0.5n 0.5n 1u 2u)
rcaplow sourcelow caplowin 1k
rcaphigh sourcehigh caphighin 1k
xcaplow caplowin caplowin vcm vcm vcm
+ caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin
+ caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin caplowin
+ trklow trkblow tpslow vdd 0 sar_sample
xcaphigh caphighin caphighin vcm vcm vcm
+ caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin
+ caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin caphighin
+ trkhigh trkbhigh 0 vdd 0 sar_sample

.option method=gear reltol=1e-4

.control
* RON SWEEP, 19 INPUTS
* Each figure is printed twice: signoff reads the plain name under the bench's name, and the
* dotted line keeps the block's own name in the log.
dc vin 0 0.9 0.05
let ronp = -1m/i(voffsetp)/1k
let ronn = -1m/i(voffsetn)/1k
let ron_max = vecmax(ronp)
if vecmax(ronn) > ron_max
  let ron_max = vecmax(ronn)
end
let ron_min = vecmin(ronp)
if vecmin(ronn) < ron_min
  let ron_min = vecmin(ronn)
end
let ron_var = vecmax(ronp) - vecmin(ronp)
if vecmax(ronn) - vecmin(ronn) > ron_var
  let ron_var = vecmax(ronn) - vecmin(ronn)
end
print ronp ronn
set wr_singlescale
set wr_vecnames
wrdata ron.txt ronp ronn
echo "ron_max_kohm = $&ron_max"
echo "sample.ron_max_kohm = $&ron_max"
echo "ron_min_kohm = $&ron_min"
echo "sample.ron_min_kohm = $&ron_min"
echo "ron_var_kohm = $&ron_var"
echo "sample.ron_var_kohm = $&ron_var"

* SLOWEST SETTLING OF EACH BIT LINE
let tau9 = vecmax(-1m/i(vbit9)*2656.8f)*1e9
let tau8 = vecmax(-1m/i(vbit8)*1338.4f)*1e9
let tau7 = vecmax(-1m/i(vbit7)*679.2f)*1e9
let tau6 = vecmax(-1m/i(vbit6)*349.6f)*1e9
let tau5 = vecmax(-1m/i(vbit5)*184.8f)*1e9
let tau4 = vecmax(-1m/i(vbit4)*102.4f)*1e9
let tau3 = vecmax(-1m/i(vbit3)*61.2f)*1e9
let tau2 = vecmax(-1m/i(vbit2)*40.6f)*1e9
let tau1 = vecmax(-1m/i(vbit1)*30.3f)*1e9
let tau0 = vecmax(-1m/i(vbit0)*25.15f)*1e9
let taut = vecmax(-1m/i(vbitt)*25.15f)*1e9
let tau_max = tau9
let tau_least = tau9
if tau8 > tau_max
  let tau_max = tau8
end
if tau8 < tau_least
  let tau_least = tau8
end
if tau7 > tau_max
  let tau_max = tau7
end
if tau7 < tau_least
  let tau_least = tau7
end
if tau6 > tau_max
  let tau_max = tau6
end
if tau6 < tau_least
  let tau_least = tau6
end
if tau5 > tau_max
  let tau_max = tau5
end
if tau5 < tau_least
  let tau_least = tau5
end
if tau4 > tau_max
  let tau_max = tau4
end
if tau4 < tau_least
  let tau_least = tau4
end
if tau3 > tau_max
  let tau_max = tau3
end
if tau3 < tau_least
  let tau_least = tau3
end
if tau2 > tau_max
  let tau_max = tau2
end
if tau2 < tau_least
  let tau_least = tau2
end
if tau1 > tau_max
  let tau_max = tau1
end
if tau1 < tau_least
  let tau_least = tau1
end
if tau0 > tau_max
  let tau_max = tau0
end
if tau0 < tau_least
  let tau_least = tau0
end
if taut > tau_max
  let tau_max = taut
end
if taut < tau_least
  let tau_least = taut
end
let tau_spread = tau_max/tau_least
print tau9 tau8 tau7 tau6 tau5 tau4 tau3 tau2 tau1 tau0 taut
echo "bit_tau_max_ns = $&tau_max"
echo "sample.bit_tau_max_ns = $&tau_max"
echo "bit_tau_spread = $&tau_spread"
echo "sample.bit_tau_spread = $&tau_spread"

* TOP-PLATE SWITCH AT VCM
op
let tps_ron = -1m/i(vtopp)/1k
if -1m/i(vtopn)/1k > tps_ron
  let tps_ron = -1m/i(vtopn)/1k
end
echo "tps_ron_kohm = $&tps_ron"
echo "sample.tps_ron_kohm = $&tps_ron"

* LEAKAGE AND CONTROL CHARGE
tran 10p 60n
meas tran leak_high avg i(vleakp) from=5n to=18n
meas tran leak_low avg i(vleakn) from=5n to=18n
meas tran leak_topp avg i(vleaktopp) from=5n to=18n
meas tran leak_topn avg i(vleaktopn) from=5n to=18n
meas tran charge_trk integ i(vtrklow) from=15n to=55n
meas tran charge_trkb integ i(vtrkbhigh) from=15n to=55n
meas tran charge_tps integ i(vtpslow) from=15n to=55n
meas tran swing find v(trklow) at=55n
let off_leak_high = abs(leak_high)*1e9
let off_leak_low = abs(leak_low)*1e9
let off_leak = off_leak_high
if off_leak_low > off_leak
  let off_leak = off_leak_low
end
let tps_leak = abs(leak_topp)*1e9
if abs(leak_topn)*1e9 > tps_leak
  let tps_leak = abs(leak_topn)*1e9
end
let trk_cap = abs(charge_trk)/swing*1e15
let trkb_cap = abs(charge_trkb)/swing*1e15
let tps_cap = abs(charge_tps)/swing*1e15
echo "off_leak_high_na = $&off_leak_high"
echo "sample.off_leak_high_na = $&off_leak_high"
echo "off_leak_low_na = $&off_leak_low"
echo "sample.off_leak_low_na = $&off_leak_low"
echo "off_leak_na = $&off_leak"
echo "sample.off_leak_na = $&off_leak"
echo "tps_leak_na = $&tps_leak"
echo "sample.tps_leak_na = $&tps_leak"
echo "trk_cap_ff = $&trk_cap"
echo "sample.trk_cap_ff = $&trk_cap"
echo "trkb_cap_ff = $&trkb_cap"
echo "sample.trkb_cap_ff = $&trkb_cap"
echo "tps_cap_ff = $&tps_cap"
echo "sample.tps_cap_ff = $&tps_cap"
.endc

.end
