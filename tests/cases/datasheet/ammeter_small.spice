* blocks on VDD, VREF and VDDL, a continuation without a space and an inline comment
.subckt top vdd vss vref in
+ out

xamp in mid vdd vss amp
xdrv mid out
+ vref vddl vss drv
xlogic out vddl vss logic gain=2
xbuf out buf
+vdd vss buffer $ vdd is named in this comment
cload out vss 10f

.ends top

.subckt amp a b vdd vss
r1 a b 1k
.ends amp
