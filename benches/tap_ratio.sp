* captap tap_ratio: tap at trim code 16 against the reference branch of its weight

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* taps at code 16, latch open, current through the cal switch
vclk clk 0 0
vd d 0 0
vcal cal 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vsum sum 0 {vdd/3}
vtap16 itap16 0 {vdd/3}
vtap79 itap79 0 {vdd/3}
vtap156 itap156 0 {vdd/3}
xtap16 vdd 0 vbp vbpc clk d cal low low low low high sum sum itap16 tap units=16
xtap79 vdd 0 vbp vbpc clk d cal low low low low high sum sum itap79 tap units=79
xtap156 vdd 0 vbp vbpc clk d cal low low low low high sum sum itap156 tap units=156

* one calibration path for each branch, integrator released, ical held at vr
vbranch16 ibranch16 0 {vdd/3}
vbranch79 ibranch79 0 {vdd/3}
vbranch156 ibranch156 0 {vdd/3}
xpath16 vdd 0 ibranch16 vr low high low low vbn vbnc calpath
xpath79 vdd 0 ibranch79 vr low low high low vbn vbnc calpath
xpath156 vdd 0 ibranch156 vr low low low high vbn vbnc calpath

.control
* each tap prints its own figure
op
let error16 = 100 * abs(abs(i(vtap16)) / abs(i(vbranch16)) - 1)
let error79 = 100 * abs(abs(i(vtap79)) / abs(i(vbranch79)) - 1)
let error156 = 100 * abs(abs(i(vtap156)) / abs(i(vbranch156)) - 1)
echo "units 16"
echo "ratio_error_pct = $&error16"
echo "units 79"
echo "ratio_error_pct = $&error79"
echo "units 156"
echo "ratio_error_pct = $&error156"
.endc
.end
