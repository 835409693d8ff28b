* a leg with default sizes, placed twice, once with its own width
.subckt leg a b w=1u
xn a b 0 0 sg13_lv_nmos w={w} l=0.5u as={w*0.5e-6} ad=0.5p ps=3u pd=3u $ junctions by hand
.ends leg

.subckt block a b
xleg1 a b leg
xleg2 a b leg w=3u
xr a b 0 rhigh w=0.5u l=20u
xc a 0 cap_cmim w=10u l=5u
.ends block
