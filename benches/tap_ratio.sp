* captap tap_ratio: tap at trim code 16 against the reference branch of its weight

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* taps at code 16, latch open, current through the cal switch
vclk clk 0 0
vd d 0 0
vcal cal 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* wire loads of dac
.include circuits/wires.sp
xwires 0 clk clkt d d d d d d cal cal cal cal cal cal high low
+ sump sumn ical16 vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* the tap row at mid-scale into the amplifier, so the summing nodes sit where
* the other taps hold them during calibration
xrow0 vdd 0 vbp vbpc clkt high low low low low low high sump sumn ical16 tap units=16
xrow1 vdd 0 vbp vbpc clkt low low low low low low high sump sumn ical16 tap units=79
xrow2 vdd 0 vbp vbpc clkt high low low low low low high sump sumn ical16 tap units=156
xrow3 vdd 0 vbp vbpc clkt low low low low low low high sump sumn ical16 tap units=156
xrow4 vdd 0 vbp vbpc clkt high low low low low low high sump sumn ical16 tap units=79
xrow5 vdd 0 vbp vbpc clkt low low low low low low high sump sumn ical16 tap units=16

xtap16 vdd 0 vbp vbpc clkt d cal low low low low high sump sumn itap16 tap units=16
xtap79 vdd 0 vbp vbpc clkt d cal low low low low high sump sumn itap79 tap units=79
xtap156 vdd 0 vbp vbpc clkt d cal low low low low high sump sumn itap156 tap units=156

* Each tap meets its branch in a calibration path held in reset, as in a
* trial. The tap is read in its ical line and the difference in the path's vr
* line, where the reset switch returns it.
vtap16 itap16 ical16 0
vtap79 itap79 ical79 0
vtap156 itap156 ical156 0
vvr16 vr vr16 0
vvr79 vr vr79 0
vvr156 vr vr156 0
xpath16 vdd 0 ical16 vr16 high high low low vbn vbnc calpath
xpath79 vdd 0 ical79 vr79 high low high low vbn vbnc calpath
xpath156 vdd 0 ical156 vr156 high low low high vbn vbnc calpath

.control
op
let tap16 = i(vtap16)
let tap79 = i(vtap79)
let tap156 = i(vtap156)
let vr16 = i(vvr16)
let vr79 = i(vvr79)
let vr156 = i(vvr156)
set wr_singlescale
set wr_vecnames
wrdata tap_ratio.dat tap16 tap79 tap156 vr16 vr79 vr156
.endc
.end
