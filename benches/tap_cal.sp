* captap tap_cal: tap current left in the summing nodes while cal is high, 16, 79 and 156 units

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* clock, cal and data from kit buffers
* cal is high from the start, so that the operating point already has every
* tap in ical against its branch; otherwise the branches pull vr to ground
vclkin clkin 0 pulse(0 {vdd} 25n 0.15n 0.15n 24.85n 50n)
vcalin calin 0 {vdd}
vlow dlow 0 0
vhigh dhigh 0 {vdd}
xbclk clk clkin vdd 0 sg13g2_buf_2
xbcal cal calin vdd 0 sg13g2_buf_2
xbd0 d0 dlow vdd 0 sg13g2_buf_2
xbd1 d1 dhigh vdd 0 sg13g2_buf_2

* wire loads of dac; each data line runs to three taps here
.include circuits/wires.sp
xwires 0 clk clkt d0 d1 d0 d1 d0 d1 cal cal cal cal cal cal dhigh dlow
+ sump sumn ical16d0 vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* trim at code 16 through the bridge resistance
rt0 t0 0 2k
rt1 t1 0 2k
rt2 t2 0 2k
rt3 t3 0 2k
rt4 t4 dhigh 2k

* the tap row at mid-scale into the amplifier, so the summing nodes sit where
* the other taps hold them during calibration
xrow0 vdd 0 vbp vbpc clkt dhigh dlow dlow dlow dlow dlow dhigh sump sumn ical16d0 tap units=16
xrow1 vdd 0 vbp vbpc clkt dlow dlow dlow dlow dlow dlow dhigh sump sumn ical16d0 tap units=79
xrow2 vdd 0 vbp vbpc clkt dhigh dlow dlow dlow dlow dlow dhigh sump sumn ical16d0 tap units=156
xrow3 vdd 0 vbp vbpc clkt dlow dlow dlow dlow dlow dlow dhigh sump sumn ical16d0 tap units=156
xrow4 vdd 0 vbp vbpc clkt dhigh dlow dlow dlow dlow dlow dhigh sump sumn ical16d0 tap units=79
xrow5 vdd 0 vbp vbpc clkt dlow dlow dlow dlow dlow dlow dhigh sump sumn ical16d0 tap units=16

* taps, each read through its own zero-volt sources
xtap16d0 vdd 0 vbp vbpc clkt d0 cal t0 t1 t2 t3 t4 sp16d0 sn16d0 ic16d0 tap units=16
xtap16d1 vdd 0 vbp vbpc clkt d1 cal t0 t1 t2 t3 t4 sp16d1 sn16d1 ic16d1 tap units=16
xtap79d0 vdd 0 vbp vbpc clkt d0 cal t0 t1 t2 t3 t4 sp79d0 sn79d0 ic79d0 tap units=79
xtap79d1 vdd 0 vbp vbpc clkt d1 cal t0 t1 t2 t3 t4 sp79d1 sn79d1 ic79d1 tap units=79
xtap156d0 vdd 0 vbp vbpc clkt d0 cal t0 t1 t2 t3 t4 sp156d0 sn156d0 ic156d0 tap units=156
xtap156d1 vdd 0 vbp vbpc clkt d1 cal t0 t1 t2 t3 t4 sp156d1 sn156d1 ic156d1 tap units=156
vsp16d0 sp16d0 sump 0
vsn16d0 sn16d0 sumn 0
vic16d0 ic16d0 ical16d0 0
vsp16d1 sp16d1 sump 0
vsn16d1 sn16d1 sumn 0
vic16d1 ic16d1 ical16d1 0
vsp79d0 sp79d0 sump 0
vsn79d0 sn79d0 sumn 0
vic79d0 ic79d0 ical79d0 0
vsp79d1 sp79d1 sump 0
vsn79d1 sn79d1 sumn 0
vic79d1 ic79d1 ical79d1 0
vsp156d0 sp156d0 sump 0
vsn156d0 sn156d0 sumn 0
vic156d0 ic156d0 ical156d0 0
vsp156d1 sp156d1 sump 0
vsn156d1 sn156d1 sumn 0
vic156d1 ic156d1 ical156d1 0

* A calibration path for each tap, held in reset with the branch of the
* tap's weight steered into ical, so ical sits on vr as in a trial and the
* reset switch carries only the difference.
xpath16d0 vdd 0 ical16d0 vr dhigh dhigh dlow dlow vbn vbnc calpath
xpath16d1 vdd 0 ical16d1 vr dhigh dhigh dlow dlow vbn vbnc calpath
xpath79d0 vdd 0 ical79d0 vr dhigh dlow dhigh dlow vbn vbnc calpath
xpath79d1 vdd 0 ical79d1 vr dhigh dlow dhigh dlow vbn vbnc calpath
xpath156d0 vdd 0 ical156d0 vr dhigh dlow dlow dhigh vbn vbnc calpath
xpath156d1 vdd 0 ical156d1 vr dhigh dlow dlow dhigh vbn vbnc calpath

.control
save v(clk) i(vsp16d0) i(vsn16d0) i(vic16d0) i(vsp16d1) i(vsn16d1) i(vic16d1)
save i(vsp79d0) i(vsn79d0) i(vic79d0) i(vsp79d1) i(vsn79d1) i(vic79d1)
save i(vsp156d0) i(vsn156d0) i(vic156d0) i(vsp156d1) i(vsn156d1) i(vic156d1)
tran 0.5n 200n
let clock = v(clk)
set wr_singlescale
set wr_vecnames
set columns = "clock"
foreach tap 16d0 16d1 79d0 79d1 156d0 156d1
  let sump$tap = i(vsp$tap)
  let sumn$tap = i(vsn$tap)
  let ical$tap = i(vic$tap)
  set columns = "$columns sump$tap sumn$tap ical$tap"
end
wrdata tap_cal.dat $columns
.endc
.end
