.subckt logic a y vdd vss
x1 a n1 vdd vss cell_a
x2 n1 y vdd vss cell_b
x3 n1 n2 vdd vss cell_b
.ends logic
