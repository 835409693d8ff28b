.subckt top vdd vss
xamp in vdd_amp vdd vss amp
.ends top
