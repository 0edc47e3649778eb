* captap lpf_mode: the stage's output across mode changes at a static input

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* a quarter of full scale (0.2 V differential) on a copy of vcm
vref vcmref 0 dc 0.5
vinp srcp vcmref dc 0.05
vinn srcn vcmref dc -0.05
rsrcp srcp inp 20
rsrcn srcn inn 20

* wide rises at 10 us and falls at 40 us, with 1 ns edges through a gate's
* output resistance; the post script takes the edge times from here
vwide widesrc 0 pwl(0 0 10u 0 10.001u {vdd} 40u {vdd} 40.001u 0)
rwide widesrc wide 1k

xlpf vdd 0 inp inn outp outn outp outn wide vcm vbtail vbout lpf
rload outp outn 10k
cloadp outp 0 20p
cloadn outn 0 20p

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vcm)
alter vref dc = level
tran 10n 70u 0 10n
let out = v(outp) - v(outn)
wrdata lpf_mode.dat out
.endc
.end
