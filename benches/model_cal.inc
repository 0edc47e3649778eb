* captap model_cal: integrator capacitance and reference branches

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* clock and controls through kit buffers, as the logic drives them
vclkin clkin 0 pulse(0 {vdd} 25n 0.15n 0.15n 24.85n 50n)
xbclk clk clkin vdd 0 sg13g2_buf_2
vhigh high 0 {vdd}
vlow low 0 0

* integrator with six idle taps and the comparator on ical
* The reset opens 0.3 ns after the rising edge at 125 ns and 2 uA charges ical
* until the strobe at 150 ns, as a tap under trim does.
vrstin rstin 0 pwl(0 {vdd} 125.3n {vdd} 125.45n 0)
xbrst rst rstin vdd 0 sg13g2_buf_2
itest vdd ical pwl(0 0 100n 0 100.1n 2u)
xcal vdd 0 ical vr rst high high high vbn vbnc calpath
xcmp vdd 0 ical vr clk high vbcmp cmp comparator
ccmp cmp 0 5f
xtap0 vdd 0 vbp vbpc clk low low low low low low high sum sum ical tap units=16
xtap1 vdd 0 vbp vbpc clk low low low low low low high sum sum ical tap units=79
xtap2 vdd 0 vbp vbpc clk low low low low low low high sum sum ical tap units=156
xtap3 vdd 0 vbp vbpc clk low low low low low low high sum sum ical tap units=156
xtap4 vdd 0 vbp vbpc clk low low low low low low high sum sum ical tap units=79
xtap5 vdd 0 vbp vbpc clk low low low low low low high sum sum ical tap units=16
esum sum 0 vr 0 1

* one reference branch steered into a copy of vr in each of three calpaths
ebranch branch 0 vr 0 1
vb0 branch ib0 0
vb1 branch ib1 0
vb2 branch ib2 0
xref0 vdd 0 ib0 vrx0 low high low low vbn vbnc calpath
xref1 vdd 0 ib1 vrx1 low low high low vbn vbnc calpath
xref2 vdd 0 ib2 vrx2 low low low high vbn vbnc calpath
evr0 vrx0 0 vr 0 1
evr1 vrx1 0 vr 0 1
evr2 vrx2 0 vr 0 1

.control
save v(ical) v(vr) i(vb0) i(vb1) i(vb2)
tran 0.1n 200n

* slope of ical between 5 ns after the reset opens and the strobe
let rise = v(ical) - v(vr)
meas tran rise_early find rise at=131n
meas tran rise_late find rise at=149n
let cint_f = 2e-6 * 18e-9 / (rise_late - rise_early)
echo "cint = $&cint_f"

meas tran branch0 avg i(vb0) from=100n to=200n
meas tran branch1 avg i(vb1) from=100n to=200n
meas tran branch2 avg i(vb2) from=100n to=200n
echo "branch_current 0 $&branch0"
echo "branch_current 1 $&branch1"
echo "branch_current 2 $&branch2"

.endc
