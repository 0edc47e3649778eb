captap tia_codes: summing nodes and input pair over all 64 codes

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbcmp vr vcm bias

* amplifier, outputs joined to the feedback ports as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn vbtail vbcasp vbcasn vbout vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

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

* the bits count up the codes 000000 to 111111, one every 100 ns, in one
* transient (an operating point per code needs gmin stepping with the tap latches)
vd0 d0s 0 pulse(0 {vdd} 100n 150p 150p 99.85n 200n)
vd1 d1s 0 pulse(0 {vdd} 200n 150p 150p 199.85n 400n)
vd2 d2s 0 pulse(0 {vdd} 400n 150p 150p 399.85n 800n)
vd3 d3s 0 pulse(0 {vdd} 800n 150p 150p 799.85n 1.6u)
vd4 d4s 0 pulse(0 {vdd} 1.6u 150p 150p 1.59985u 3.2u)
vd5 d5s 0 pulse(0 {vdd} 3.2u 150p 150p 3.19985u 6.4u)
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

* replica of the input pair (sizes as in ota.sp), its terminals copied from
* the amplifier to read the pair currents
bsrc rsrc 0 v = v(xtia.xota.tail)
bgate1 rg1 0 v = v(sump)
bgate2 rg2 0 v = v(sumn)
bdrain1 rd1s 0 v = v(xtia.xota.fp)
bdrain2 rd2s 0 v = v(xtia.xota.fn)
vmeas1 rd1s rd1 0
vmeas2 rd2s rd2 0
xrep1 rd1 rg1 rsrc rsrc sg13_lv_pmos w=4u l=0.25u m=14
xrep2 rd2 rg2 rsrc rsrc sg13_lv_pmos w=4u l=0.25u m=14

.control
save v(sump) v(sumn) v(vr) i(vmeas1) i(vmeas2)
tran 1n 6.4u 0 2n
linearize

* sample each code 95 ns after it was set
let split = 1000 * abs(v(sump) - v(sumn))
let current1 = abs(i(vmeas1))
let current2 = abs(i(vmeas2))
let share = 100 * min(current1, current2) / (current1 + current2 + 1e-12)
let shift = 1000 * abs((v(sump) + v(sumn)) / 2 - v(vr))
let splitmax = 0
let shiftmax = 0
let sharemin = 100
let code = 0
while code < 64
  let k = 100 * code + 95
  let splitmax = max(splitmax, split[k])
  let sharemin = min(sharemin, share[k])
  let shiftmax = max(shiftmax, shift[k])
  let code = code + 1
end
echo "sum_diff_mv = $&splitmax"
echo "pair_min_pct = $&sharemin"
echo "sum_shift_mv = $&shiftmax"
.endc
.end
