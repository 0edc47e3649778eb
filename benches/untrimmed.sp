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
vcal cal 0 0
vlow low 0 0
vhigh high 0 {vdd}

* wire loads of dac
.include circuits/wires.sp
xwires 0 clk clkt d d d d d d cal cal cal cal cal cal high low
+ sump sumn ical vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp

* every tap into sump, each through its own zero-volt source
xtap0 vdd 0 vbp vbpc clkt d cal low low low low high s0 sumn ical tap units=16
xtap1 vdd 0 vbp vbpc clkt d cal low low low low high s1 sumn ical tap units=79
xtap2 vdd 0 vbp vbpc clkt d cal low low low low high s2 sumn ical tap units=156
xtap3 vdd 0 vbp vbpc clkt d cal low low low low high s3 sumn ical tap units=156
xtap4 vdd 0 vbp vbpc clkt d cal low low low low high s4 sumn ical tap units=79
xtap5 vdd 0 vbp vbpc clkt d cal low low low low high s5 sumn ical tap units=16
vtap0 s0 sump 0
vtap1 s1 sump 0
vtap2 s2 sump 0
vtap3 s3 sump 0
vtap4 s4 sump 0
vtap5 s5 sump 0

* The three reference branches, each in a calibration path held in reset. A
* branch draws its current from vr through the reset switch, so it is read in
* the path's vr line. The taps' ical lines join the 16-unit path, as in dac.
vvr16 vr vr16 0
vvr79 vr vr79 0
vvr156 vr vr156 0
xpath16 vdd 0 ical vr16 high high low low vbn vbnc calpath
xpath79 vdd 0 ical79 vr79 high low high low vbn vbnc calpath
xpath156 vdd 0 ical156 vr156 high low low high vbn vbnc calpath

.control
op
let tap0 = i(vtap0)
let tap1 = i(vtap1)
let tap2 = i(vtap2)
let tap3 = i(vtap3)
let tap4 = i(vtap4)
let tap5 = i(vtap5)
let branch16 = i(vvr16)
let branch79 = i(vvr79)
let branch156 = i(vvr156)
set wr_singlescale
set wr_vecnames
wrdata untrimmed.dat tap0 tap1 tap2 tap3 tap4 tap5 branch16 branch79 branch156
.endc
.end
