* captap ota_gain: open-loop differential DC gain of the amplifier in tia

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
.include circuits/bias.sp
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbcmp vr vcm bias

* amplifier, outputs joined to the feedback ports as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn vbtail vbcasp vbcasn vbout vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* differential test current into the summing nodes, AC only
itestp 0 sump dc 0 ac 1
itestn sumn 0 dc 0 ac 1

* static tap controls through a buffer's output resistance
* clk is held low, so every tap latch is transparent and follows its bit
vclk clks 0 0
rclk clks clk 2k
vcal cals 0 0
rcal cals cal 2k
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
rtrim4 vdd t4 2k
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
rd0 d0s d0 2k
rd1 d1s d1 2k
rd2 d2s d2 2k
rd3 d3s d3 2k
rd4 d4s d4 2k
rd5 d5s d5 2k

* taps, ical parked on vr as after calibration
.include circuits/tap.sp
xtap0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16
xtap1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap2 vdd 0 vbp vbpc clk d2 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap3 vdd 0 vbp vbpc clk d3 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap4 vdd 0 vbp vbpc clk d4 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap5 vdd 0 vbp vbpc clk d5 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16

.control
* the gain is output difference over summing-node difference at 10 Hz,
* with the loop closed through Rf, at mid-scale and both full-scale codes
set gainmin = 1000
op
let x = v(vdd)
set vsup = "$&x"
let code = 0
while code < 3
  set codes = "$&code"
  if code = 0
    alter vd1 dc=$vsup
    alter vd3 dc=$vsup
    alter vd5 dc=$vsup
  end
  if code = 1
    alter vd1 dc=0
    alter vd3 dc=0
    alter vd5 dc=0
  end
  if code = 2
    alter vd0 dc=$vsup
    alter vd1 dc=$vsup
    alter vd2 dc=$vsup
    alter vd3 dc=$vsup
    alter vd4 dc=$vsup
    alter vd5 dc=$vsup
  end
  ac lin 2 10 20
  let gain = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  let lowest = vecmin(real(gain))
  let x = min($gainmin, lowest)
  set gainmin = "$&x"
  echo "code $codes: gain $&lowest dB"
  let code = $codes + 1
end
echo "dc_gain_db = $gainmin"
.endc
.end
