* captap model_tia: transimpedance, offset, common mode and steps of the tia with six taps

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p
* next stage, as in dac_audio
.include benches/model_stage_load.inc

* tap clock, 20 MHz through a kit buffer, falling at 25 ns and every 50 ns after
vclk clkg 0 pulse(0 {vdd} 0 150p 150p 24.85n 50n)
rclk clkg clka 1k
xbufclk clk clka vdd 0 sg13g2_buf_2

* data changed 0.3 ns after a rising edge as the register does
* every tap steps up at 125 ns and down at 225 ns, tap 2 alone at 325 ns and
* 425 ns, taps 0 and 5 alone at 525 ns and 625 ns
vdat datg 0 pwl(0 0 100.3n 0 100.45n {vdd} 200.3n {vdd} 200.45n 0)
rdat datg data 1k
xbufdat1 d1 data vdd 0 sg13g2_buf_2
xbufdat3 d3 data vdd 0 sg13g2_buf_2
xbufdat4 d4 data vdd 0 sg13g2_buf_2
vdat2 datg2 0 pwl(0 0 100.3n 0 100.45n {vdd} 200.3n {vdd} 200.45n 0 300.3n 0 300.45n {vdd} 400.3n {vdd} 400.45n 0)
rdat2 datg2 data2 1k
xbufdat2 d2 data2 vdd 0 sg13g2_buf_2
vdat0 datg0 0 pwl(0 0 100.3n 0 100.45n {vdd} 200.3n {vdd} 200.45n 0 500.3n 0 500.45n {vdd} 600.3n {vdd} 600.45n 0)
rdat0 datg0 data0 1k
xbufdat0 d0 data0 vdd 0 sg13g2_buf_2
xbufdat5 d5 data0 vdd 0 sg13g2_buf_2

* wire loads of dac; the comparator lines are idle here
.include circuits/wires.sp
xwires 0 clk clkt d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal 0 0
+ sump sumn vr vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* static controls through a buffer's output resistance, taps at code 16
vcal cals 0 0
rcal cals cal 2k
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
rtrim4 vdd t4 2k

* taps, ical parked on vr as after calibration
xtap0 vdd 0 vbp vbpc clkt d0 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16
xtap1 vdd 0 vbp vbpc clkt d1 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap2 vdd 0 vbp vbpc clkt d2 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap3 vdd 0 vbp vbpc clkt d3 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap4 vdd 0 vbp vbpc clkt d4 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap5 vdd 0 vbp vbpc clkt d5 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16

.control
save v(outp) v(outn) v(clkt)
tran 50p 700n 0 100p
let vout = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let clock = v(clkt)
set wr_singlescale
set wr_vecnames
wrdata tia.dat vout common clock
.endc
