* captap cm_step: common-mode steps of the tia, on vcm and into both summing nodes

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcmb bias

* 20 mV on vcm, in series with the bias's own output, up at 200 ns and back at 700 ns
vcmstep vcm vcmb pwl(0 0 200n 0 200.5n 20m 700n 20m 700.5n 0)

* amplifier, both loops closed as in dac
.include circuits/tia.sp
.include circuits/wires.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* next stage
.include benches/stage_load.inc
xwires 0 clk clkt d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal 0 0
+ sump sumn vr vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* 10 uA into each summing node, up at 1200 ns and back at 1700 ns; the
* p side is read through a zero-volt source, so that the record holds the step
istepp 0 stepp pwl(0 0 1200n 0 1200.5n 10u 1700n 10u 1700.5n 0)
vstepp stepp sump 0
istepn 0 sumn pwl(0 0 1200n 0 1200.5n 10u 1700n 10u 1700.5n 0)

* bits at mid-scale, 101010
vd0 d0s 0 0
vd1 d1s 0 {vdd}
vd2 d2s 0 0
vd3 d3s 0 {vdd}
vd4 d4s 0 0
vd5 d5s 0 {vdd}
.include benches/static_taps.inc

.control
save v(outp) v(outn) v(sump) v(sumn) v(vcm) v(vcmb) i(vstepp)
tran 0.1n 2.2u 0 1n
let outcm = (v(outp) + v(outn)) / 2
let sumcm = (v(sump) + v(sumn)) / 2
let vstep = v(vcm) - v(vcmb)
let istep = i(vstepp)
let out_p = v(outp)
let out_n = v(outn)
set wr_singlescale
set wr_vecnames
wrdata cm_step.dat outcm sumcm vstep istep out_p out_n
.endc
.end
