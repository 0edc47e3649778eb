* captap comparator_offset: comparator offset referred to its input, and the current on ical that it stands for

* supplies and comparator bias
vdd vdd 0 {vdd}
xref vbcmp vbcmp vdd vdd sg13_lv_pmos w=8u l=1u
iref vbcmp 0 5u

* clock and enable through kit buffers
vclk clks 0 pulse(0 {vdd} 10n 150p 150p 24.85n 50n)
ven ens 0 pulse(0 {vdd} 5n 150p 150p 10u 20u)
xbclk clk clks vdd 0 sg13g2_buf_2
xben en ens vdd 0 sg13g2_buf_2

* inn sits on a vr-like source, inp ramps from -6 mV to +6 mV over 48 strobes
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
tran 0.5n 2500n
let clock = v(clk)
let out = v(out)
let vdiff = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata comparator_offset.dat clock out vdiff
.endc

.end
