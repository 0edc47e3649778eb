* captap loop: differential and common-mode loop gain by Tian's method

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbcmp vr vcm bias

* the tia of dac, with both loops opened at its ports
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn fbp fbn cms cmi vbtail vbcasp vbcasn vbout vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* probes, in anti-phase on the two feedback paths and alone at cms/cmi
vprbp outp fbp dc 0 ac 0
vprbn outn fbn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0
vprbc cms cmi dc 0 ac 0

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
xtap0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16
xtap1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap2 vdd 0 vbp vbpc clk d2 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap3 vdd 0 vbp vbpc clk d3 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap4 vdd 0 vbp vbpc clk d4 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap5 vdd 0 vbp vbpc clk d5 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16

.control
op
let x = v(vdd)
set vsup = "$&x"
set wr_singlescale
set wr_vecnames

* codes 101010 (mid-scale, 251 units a side), 000000 and 111111
* the loop counter is a shell variable, because every analysis opens a new plot
foreach name 101010 000000 111111
  if $name = 101010
    alter vd1 dc=$vsup
    alter vd3 dc=$vsup
    alter vd5 dc=$vsup
  end
  if $name = 0
    alter vd1 dc=0
    alter vd3 dc=0
    alter vd5 dc=0
  end
  if $name = 111111
    alter vd0 dc=$vsup
    alter vd1 dc=$vsup
    alter vd2 dc=$vsup
    alter vd3 dc=$vsup
    alter vd4 dc=$vsup
    alter vd5 dc=$vsup
  end

  * differential, voltage injection then current injection
  alter vprbp acmag=1
  alter vprbn acmag=-1
  ac dec 40 100 2g
  set plotv = $curplot
  alter vprbp acmag=0
  alter vprbn acmag=0
  alter iprbp acmag=1
  alter iprbn acmag=-1
  ac dec 40 100 2g
  set ploti = $curplot
  alter iprbp acmag=0
  alter iprbn acmag=0

  * common mode, voltage injection (cmi is a gate, so current injection adds nothing)
  alter vprbc acmag=1
  ac dec 40 100 2g
  alter vprbc acmag=0

  * Tian's return ratio of each loop
  let tv = -({$plotv}.v(outp) - {$plotv}.v(outn)) / ({$plotv}.v(fbp) - {$plotv}.v(fbn))
  let di = {$ploti}.i(vprbp) - {$ploti}.i(vprbn)
  let ti = -di / (2 + di)
  let tdm = (tv * ti - 1) / (tv + ti + 2)
  let tcm = -v(cms) / v(cmi)
  let tdm_re = real(tdm)
  let tdm_im = imag(tdm)
  let tcm_re = real(tcm)
  let tcm_im = imag(tcm)
  wrdata loop_{$name}.dat tdm_re tdm_im tcm_re tcm_im
end
.endc
.end
