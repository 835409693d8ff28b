comparator block bench
.option seed=4 method=gear reltol=1e-4 rshunt=1e12
