* captap tia_codes: summing nodes and input pair over all 64 codes

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* the bits count up the codes 000000 to 111111, one every 100 ns, in one
* transient (an operating point per code needs gmin stepping with the tap latches)
vd0 d0s 0 pulse(0 {vdd} 100n 150p 150p 99.85n 200n)
vd1 d1s 0 pulse(0 {vdd} 200n 150p 150p 199.85n 400n)
vd2 d2s 0 pulse(0 {vdd} 400n 150p 150p 399.85n 800n)
vd3 d3s 0 pulse(0 {vdd} 800n 150p 150p 799.85n 1.6u)
vd4 d4s 0 pulse(0 {vdd} 1.6u 150p 150p 1.59985u 3.2u)
vd5 d5s 0 pulse(0 {vdd} 3.2u 150p 150p 3.19985u 6.4u)
.include benches/static_taps.inc

* replica of the input pair (sizes as in ota.sp), its terminals copied from
* the amplifier to read the pair currents
bsrc rsrc 0 v = v(xtia.xota.tail)
bgate1 rg1 0 v = v(sump)
bgate2 rg2 0 v = v(sumn)
bdrain1 rd1s 0 v = v(xtia.xota.fp)
bdrain2 rd2s 0 v = v(xtia.xota.fn)
vmeas1 rd1s rd1 0
vmeas2 rd2s rd2 0
xrep1 rd1 rg1 rsrc rsrc sg13_lv_pmos w=14u l=0.25u m=4
xrep2 rd2 rg2 rsrc rsrc sg13_lv_pmos w=14u l=0.25u m=4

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
