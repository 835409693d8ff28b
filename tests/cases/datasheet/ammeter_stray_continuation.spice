.subckt top vdd vss
* a comment
+ vref
xamp in mid vdd vss amp
.ends top
