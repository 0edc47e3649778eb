* captap trim_sweep: trim codes 0 to 31 of taps of 16, 79 and 156 units

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* latch held open, every tested tap into sump
vclk clk 0 0
vd d 0 {vdd}
vcal cal 0 0
vlow low 0 0
vhigh high 0 {vdd}

* wire loads of dac
.include circuits/wires.sp
xwires 0 clk clkt d d d d d d cal cal cal cal cal cal high low
+ sump sumn ical vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* The taps are read in sump rather than ical. A sweep of operating points
* would send the difference between a tap and its branch into vr through the
* calibration path's reset switch; at ss_cold the 8% excess of the 156-unit
* tap at code 31 lifted vr until the tap ran out of headroom.
* Three more taps into sumn balance the amplifier's inputs, as a mid-scale code does.
xrow0 vdd 0 vbp vbpc clkt low low low low low low high sump sumn ical tap units=16
xrow1 vdd 0 vbp vbpc clkt low low low low low low high sump sumn ical tap units=79
xrow2 vdd 0 vbp vbpc clkt low low low low low low high sump sumn ical tap units=156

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

* each tap's sump line read through a zero-volt source
xtap16 vdd 0 vbp vbpc clkt d cal t0 t1 t2 t3 t4 itap16 sumn ical tap units=16
xtap79 vdd 0 vbp vbpc clkt d cal t0 t1 t2 t3 t4 itap79 sumn ical tap units=79
xtap156 vdd 0 vbp vbpc clkt d cal t0 t1 t2 t3 t4 itap156 sumn ical tap units=156
vtap16 itap16 sump 0
vtap79 itap79 sump 0
vtap156 itap156 sump 0

* ical on the calibration path, held in reset with its branches parked
xcalpath vdd 0 ical vr high high high high vbn vbnc calpath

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
