* two small cells with known device areas
.subckt leg a b params: units=2
.param count = {max(1, floor(units/2 + 0.5))}
xn a b b b sg13_lv_nmos w=1.4u l=0.4u m={count} ; a comment that must be dropped
xr a b b rppd w=1u
+ l=10u
.ends leg
.subckt top a b
xleg1 a b leg units=4
xleg2 a b leg
xc a b cap_cmim w=10u l=5u m=2
.ends top
