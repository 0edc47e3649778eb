* captap model_cal: integrator capacitance and reference branches

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier on the taps' summing nodes, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p
* next stage, as in dac_audio
.include benches/model_stage_load.inc

* clock and controls through kit buffers, as the logic drives them
vclkin clkin 0 pulse(0 {vdd} 25n 0.15n 0.15n 24.85n 50n)
xbclk clk clkin vdd 0 sg13g2_buf_2
vhigh high 0 {vdd}
vlow low 0 0

* integrator run
* The reset opens 0.3 ns after the rising edge at 125 ns, and 2 uA charges ical
* until the strobe at 150 ns, as a tap under trim does. The reset closes again
* at 175 ns.
vrstin rstin 0 pwl(0 {vdd} 125.3n {vdd} 125.45n 0 175.3n 0 175.45n {vdd})
xbrst rst rstin vdd 0 sg13g2_buf_2
itest vdd ical pwl(0 0 100n 0 100.1n 2u 175n 2u 175.1n 0)

* branch runs
* Tap k at code 16 joins ical with cal from the rising edge at 225 + 200 k ns,
* and branch k is steered in on the falling edge after, as in calibration.
* With the reset closed, the tap's current less the branch's leaves ical
* through the reset switch to vr, so ical stays within millivolts of vr.
vcal0in cal0in 0 pwl(0 0 225.3n 0 225.45n {vdd} 425.3n {vdd} 425.45n 0)
vcal1in cal1in 0 pwl(0 0 425.3n 0 425.45n {vdd} 625.3n {vdd} 625.45n 0)
vcal2in cal2in 0 pwl(0 0 625.3n 0 625.45n {vdd})
xbcal0 cal0 cal0in vdd 0 sg13g2_buf_2
xbcal1 cal1 cal1in vdd 0 sg13g2_buf_2
xbcal2 cal2 cal2in vdd 0 sg13g2_buf_2
vref0in ref0in 0 pwl(0 {vdd} 450n {vdd} 450.15n 0)
vref1in ref1in 0 pwl(0 {vdd} 250n {vdd} 250.15n 0 450n 0 450.15n {vdd} 650n {vdd} 650.15n 0)
vref2in ref2in 0 pwl(0 {vdd} 250n {vdd} 250.15n 0 650n 0 650.15n {vdd})
xbref0 ref0 ref0in vdd 0 sg13g2_buf_2
xbref1 ref1 ref1in vdd 0 sg13g2_buf_2
xbref2 ref2 ref2in vdd 0 sg13g2_buf_2

* calibration path and comparator, vr current read at the calpath
vrs vr vrcal 0
xcal vdd 0 ical vrcal rst ref0 ref1 ref2 vbn vbnc calpath
xcmp vdd 0 ical vr clk high vbcmp cmp comparator
ccmp cmp 0 5f

* six taps at code 16, each ical line read on its way in
xtap0 vdd 0 vbp vbpc clk low cal0 low low low low high sump sumn ic0 tap units=16
xtap1 vdd 0 vbp vbpc clk low cal1 low low low low high sump sumn ic1 tap units=79
xtap2 vdd 0 vbp vbpc clk low cal2 low low low low high sump sumn ic2 tap units=156
xtap3 vdd 0 vbp vbpc clk low low low low low low high sump sumn ic3 tap units=156
xtap4 vdd 0 vbp vbpc clk low low low low low low high sump sumn ic4 tap units=79
xtap5 vdd 0 vbp vbpc clk low low low low low low high sump sumn ic5 tap units=16
vi0 ic0 ical 0
vi1 ic1 ical 0
vi2 ic2 ical 0
vi3 ic3 ical 0
vi4 ic4 ical 0
vi5 ic5 ical 0

.control
save v(ical) v(vr) i(vrs) i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5)
tran 0.1n 800n
let rise = v(ical) - v(vr)
let branch = i(vi0) + i(vi1) + i(vi2) + i(vi3) + i(vi4) + i(vi5) + i(vrs)
set wr_singlescale
set wr_vecnames
wrdata cal.dat rise branch
.endc
