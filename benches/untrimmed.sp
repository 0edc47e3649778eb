* captap untrimmed: six taps at code 16 against their reference branches, before any trim

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* controls at their reset values, latch open, code 16
vclk clk 0 0
vd d 0 {vdd}
vcal cal 0 0
vlow low 0 0
vhigh high 0 {vdd}

* each tap into its own summing node at vr's level
vsum0 sum0 0 {vdd/3}
vsum1 sum1 0 {vdd/3}
vsum2 sum2 0 {vdd/3}
vsum3 sum3 0 {vdd/3}
vsum4 sum4 0 {vdd/3}
vsum5 sum5 0 {vdd/3}
xtap0 vdd 0 vbp vbpc clk d cal low low low low high sum0 sum0 vr tap units=16
xtap1 vdd 0 vbp vbpc clk d cal low low low low high sum1 sum1 vr tap units=79
xtap2 vdd 0 vbp vbpc clk d cal low low low low high sum2 sum2 vr tap units=156
xtap3 vdd 0 vbp vbpc clk d cal low low low low high sum3 sum3 vr tap units=156
xtap4 vdd 0 vbp vbpc clk d cal low low low low high sum4 sum4 vr tap units=79
xtap5 vdd 0 vbp vbpc clk d cal low low low low high sum5 sum5 vr tap units=16

* the three reference branches, each steered into a node held at vr's level
vbranch16 ibranch16 0 {vdd/3}
vbranch79 ibranch79 0 {vdd/3}
vbranch156 ibranch156 0 {vdd/3}
xpath16 vdd 0 ibranch16 vr low high low low vbn vbnc calpath
xpath79 vdd 0 ibranch79 vr low low high low vbn vbnc calpath
xpath156 vdd 0 ibranch156 vr low low low high vbn vbnc calpath

.control
op

* tap currents and the branch each pair meets in calibration
let tap = vector(6)
let tap[0] = abs(i(vsum0))
let tap[1] = abs(i(vsum1))
let tap[2] = abs(i(vsum2))
let tap[3] = abs(i(vsum3))
let tap[4] = abs(i(vsum4))
let tap[5] = abs(i(vsum5))
let branch = vector(6)
let branch[0] = abs(i(vbranch16))
let branch[1] = abs(i(vbranch79))
let branch[2] = abs(i(vbranch156))
let branch[3] = branch[2]
let branch[4] = branch[1]
let branch[5] = branch[0]
let units = vector(6)
let units[0] = 16
let units[1] = 79
let units[2] = 156
let units[3] = 156
let units[4] = 79
let units[5] = 16

* weight error with the gain taken out, as after trim, and distance from the branch
let weight_error = 100 * abs(tap / (6 * mean(tap)) * 502 / units - 1)
let ratio_error = 100 * abs(tap / branch - 1)
let tap_error_pct = vecmax(weight_error)
let ratio_error_pct = vecmax(ratio_error)
let nyquist = tap[0] - tap[1] + tap[2] - tap[3] + tap[4] - tap[5]
let notch_db = -20 * log10(abs(nyquist) / (6 * mean(tap)))
let tap_ua = 1e6 * tap
print tap_ua weight_error ratio_error
echo "tap_error_pct = $&tap_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "notch_db = $&notch_db"
.endc
.end
