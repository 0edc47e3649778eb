* captap model_taps: tap currents at trim codes 0 to 31, into the amplifier

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* latches held open, every tap into sump
vclk clk 0 0
vcal cal 0 0
vd d 0 {vdd}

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

* amplifier on the summing nodes, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p
* next stage, as in dac_audio
.include benches/model_stage_load.inc

* calibration path after calibration: reset closed, branches off
vhigh high 0 {vdd}
xcal vdd 0 ical vr high cal cal cal vbn vbnc calpath

* one meter a tap, every tap into sump
vm0 sp0 sump 0
vm1 sp1 sump 0
vm2 sp2 sump 0
vm3 sp3 sump 0
vm4 sp4 sump 0
vm5 sp5 sump 0
xtap0 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sp0 sumn ical tap units=16
xtap1 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sp1 sumn ical tap units=79
xtap2 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sp2 sumn ical tap units=156
xtap3 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sp3 sumn ical tap units=156
xtap4 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sp4 sumn ical tap units=79
xtap5 vdd 0 vbp vbpc clk d cal t0 t1 t2 t3 t4 sp5 sumn ical tap units=16

.control
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
set wr_singlescale
set wr_vecnames
set appendwrite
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
  op
  wrdata taps.dat v(vdd) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
  setplot const
  let code = code + 1
end
.endc
