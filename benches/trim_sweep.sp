* captap trim_sweep: trim codes 0 to 31 of taps of 16, 79 and 156 units

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* latch held open, current through the cal switch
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

* trim lines through the bridge resistance
vt0 tl0 0 0
vt1 tl1 0 0
vt2 tl2 0 0
vt3 tl3 0 0
vt4 tl4 0 0
rt0 tl0 t0 2k
rt1 tl1 t1 2k
rt2 tl2 t2 2k
rt3 tl3 t3 2k
rt4 tl4 t4 2k

* each tap's ical read through a zero-volt source
xtap16 vdd 0 vbp vbpc clkt d cal t0 t1 t2 t3 t4 sump sumn itap16 tap units=16
xtap79 vdd 0 vbp vbpc clkt d cal t0 t1 t2 t3 t4 sump sumn itap79 tap units=79
xtap156 vdd 0 vbp vbpc clkt d cal t0 t1 t2 t3 t4 sump sumn itap156 tap units=156
vtap16 itap16 ical16 0
vtap79 itap79 ical79 0
vtap156 itap156 ical156 0

* a calibration path for each tap, in reset with the branch of the tap's weight on
xpath16 vdd 0 ical16 vr high high low low vbn vbnc calpath
xpath79 vdd 0 ical79 vr high low high low vbn vbnc calpath
xpath156 vdd 0 ical156 vr high low low high vbn vbnc calpath

.control
* each code appends its row to trim_sweep.dat
set wr_singlescale
set wr_vecnames
set appendwrite
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let code = 0
while code < 32
  let level = (code % 2) * $supply
  alter vt0 dc = $&level
  let level = (floor(code/2) % 2) * $supply
  alter vt1 dc = $&level
  let level = (floor(code/4) % 2) * $supply
  alter vt2 dc = $&level
  let level = (floor(code/8) % 2) * $supply
  alter vt3 dc = $&level
  let level = (floor(code/16) % 2) * $supply
  alter vt4 dc = $&level
  set trim = "$&code"
  op
  let trim_code = $trim
  let tap16 = i(vtap16)
  let tap79 = i(vtap79)
  let tap156 = i(vtap156)
  wrdata trim_sweep.dat trim_code tap16 tap79 tap156
  setplot const
  let code = code + 1
end
.endc
.end
