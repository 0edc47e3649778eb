* captap model_offset: comparator offset, signed as v(ical) - v(vr) at the trip

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

vclk clks 0 pulse(0 {vdd} 10n 150p 150p 24.85n 50n)
xbclk clk clks vdd 0 sg13g2_buf_2
ven en 0 {vdd}

* inn sits on a vr-like source, inp ramps from -6 mV to +6 mV over 48 strobes,
* with the source impedances of the offset bench
vinn inns 0 {vdd/3}
rinn inns inn 5k
cinn inn 0 4p
vinp inps 0 pwl(0 {vdd/3-6m} 60n {vdd/3-6m} 2460n {vdd/3+6m})
rinp inps inp 20k
cinp inp inn 100f
cinpg inp 0 20f

xdut vdd 0 inp inn clk en vbcmp out comparator
cout out 0 5f

.control
save v(clk) v(out) v(inp) v(inn) v(vdd)
tran 0.5n 2500n
let clock = v(clk)
let out = v(out)
let vdiff = v(inp) - v(inn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata offset.dat clock out vdiff supply
.endc
