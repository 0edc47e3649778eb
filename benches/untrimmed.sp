* captap untrimmed: six taps at code 16 against their reference branches, before any trim

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* controls at their reset values, latch open, code 16
vclk clk 0 0
vd d 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* taps 0 to 2 in calibration first, then taps 3 to 5
vcal_first cal_first 0 {vdd}
vcal_second cal_second 0 0

* wire loads of dac
.include circuits/wires.sp
xwires 0 clk clkt d d d d d d cal_first cal_first cal_first cal_second cal_second cal_second high low
+ sump sumn ical16 vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* every tap into sump when out of calibration
xtap0 vdd 0 vbp vbpc clkt d cal_first low low low low high sump sumn itap0 tap units=16
xtap1 vdd 0 vbp vbpc clkt d cal_first low low low low high sump sumn itap1 tap units=79
xtap2 vdd 0 vbp vbpc clkt d cal_first low low low low high sump sumn itap2 tap units=156
xtap3 vdd 0 vbp vbpc clkt d cal_second low low low low high sump sumn itap3 tap units=156
xtap4 vdd 0 vbp vbpc clkt d cal_second low low low low high sump sumn itap4 tap units=79
xtap5 vdd 0 vbp vbpc clkt d cal_second low low low low high sump sumn itap5 tap units=16

* The three reference branches, each in a calibration path held in reset,
* which both taps of its weight meet in turn, as in calibration. A tap is read
* in its ical line and the difference in the path's vr line, where the reset
* switch returns it.
vtap0 itap0 ical16 0
vtap1 itap1 ical79 0
vtap2 itap2 ical156 0
vtap3 itap3 ical156 0
vtap4 itap4 ical79 0
vtap5 itap5 ical16 0
vvr16 vr vr16 0
vvr79 vr vr79 0
vvr156 vr vr156 0
xpath16 vdd 0 ical16 vr16 high high low low vbn vbnc calpath
xpath79 vdd 0 ical79 vr79 high low high low vbn vbnc calpath
xpath156 vdd 0 ical156 vr156 high low low high vbn vbnc calpath

.control
* one row for each half of the taps in calibration
set wr_singlescale
set wr_vecnames
set appendwrite
op
let supply = v(vdd)
set supply = "$&supply"
foreach half 0 1
  if $half eq 1
    alter vcal_first dc = 0
    alter vcal_second dc = $supply
    op
  end
  let second = $half
  let tap0 = i(vtap0)
  let tap1 = i(vtap1)
  let tap2 = i(vtap2)
  let tap3 = i(vtap3)
  let tap4 = i(vtap4)
  let tap5 = i(vtap5)
  let vr16 = i(vvr16)
  let vr79 = i(vvr79)
  let vr156 = i(vvr156)
  wrdata untrimmed.dat second tap0 tap1 tap2 tap3 tap4 tap5 vr16 vr79 vr156
end
.endc
.end
