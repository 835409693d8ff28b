.subckt top vdd vss
xcap a b vss cap
.ends top
