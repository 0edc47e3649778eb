* captap lpf_noise: audio-band noise at the stage's outputs, tia and stage at mid-scale

* An estimate at a static code, as the noise bench's: ngspice has no periodic
* noise analysis and its devices are silent in transient.

* supply and reference; iref is an ideal, noiseless 10 uA
vdd vdd 0 {vdd}
iref vdd iref dc 10u ac 1
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* next stage, audio mode, and the pins' load
.include benches/stage_load.inc

* wire loads of dac
.include circuits/wires.sp
xwires 0 clkw clk d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal 0 0
+ sump sumn vr vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* mid-scale, 101010
vd0 d0s 0 0
vd1 d1s 0 {vdd}
vd2 d2s 0 0
vd3 d3s 0 {vdd}
vd4 d4s 0 0
vd5 d5s 0 {vdd}
.include benches/static_taps.inc

.control
set filetype=binary
op

* one summary point per frequency keeps every device's contribution; KLU
* gives wrong .noise results, so the post script checks the log for SPARSE
noise v(aoutp,aoutn) iref dec 20 10 10meg 1
setplot previous
write lpf_noise.raw
.endc
.end
