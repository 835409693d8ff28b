.subckt top vdd vss
xamp in mid vdd vss amp
