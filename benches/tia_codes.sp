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
save v(sump) v(sumn) v(vr) i(vmeas1) i(vmeas2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 1n 6.4u 0 2n
let sump = v(sump)
let sumn = v(sumn)
let vr = v(vr)
let pair1 = i(vmeas1)
let pair2 = i(vmeas2)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
set wr_singlescale
set wr_vecnames
wrdata tia_codes.dat sump sumn vr pair1 pair2 d0 d1 d2 d3 d4 d5
.endc
.end
