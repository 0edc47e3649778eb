* captap settle: full-scale steps of the tia driven by six taps

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
.include circuits/wires.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* next stage
.include benches/stage_load.inc

* tap clock, 20 MHz through a kit buffer, falling at 25 ns and every 50 ns after
vclk clkg 0 pulse(0 {vdd} 0 150p 150p 24.85n 50n)
rclk clkg clka 1k
xbufclk clk clka vdd 0 sg13g2_buf_2

* data for all six taps, changed 0.3 ns after a rising edge as the register does
* the taps step up at the falling edge at 225 ns and down at 425 ns
vdat datg 0 pwl(0 0 200.3n 0 200.45n {vdd} 400.3n {vdd} 400.45n 0)
rdat datg data 1k
xbufd0 d0 data vdd 0 sg13g2_buf_2
xbufd1 d1 data vdd 0 sg13g2_buf_2
xbufd2 d2 data vdd 0 sg13g2_buf_2
xbufd3 d3 data vdd 0 sg13g2_buf_2
xbufd4 d4 data vdd 0 sg13g2_buf_2
xbufd5 d5 data vdd 0 sg13g2_buf_2

* wire loads of dac; the comparator lines are idle here
xwires 0 clk clkt d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal 0 0
+ sump sumn vr vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* static controls through a buffer's output resistance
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
save v(outp) v(outn) v(clkt) v(vdd)
tran 50p 620n 0 100p
let vout = v(outp) - v(outn)
let clock = v(clkt)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vout clock
.endc
.end
