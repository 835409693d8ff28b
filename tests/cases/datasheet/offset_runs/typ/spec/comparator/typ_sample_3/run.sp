comparator block bench
.option seed=3 method=gear reltol=1e-4 rshunt=1e12
