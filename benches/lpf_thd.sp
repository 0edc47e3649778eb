* captap lpf_thd: the stage alone at 1 kHz and full scale, both modes

.param frequency=1k amplitude=0.2

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* full-scale differential sine (0.80 V ppd) on a copy of vcm, through the
* tia's output impedance as in lpf_response
vref vcmref 0 dc 0.5
vinp srcp vcmref dc 0 sin(0 {amplitude} {frequency})
vinn srcn vcmref dc 0 sin(0 {-amplitude} {frequency})
rsrcp srcp inp 20
rsrcn srcn inn 20

* mode line from a gate
vwide widesrc 0 dc 0
rwide widesrc wide 1k

xlpf vdd 0 inp inn outp outn outp outn wide vcm vbtail vbout lpf
rload outp outn 10k
cloadp outp 0 20p
cloadn outn 0 20p

* Harmonics near -110 dB need a tight tolerance. Halving the step limit moved
* them by less than 1 dB at tt.
.options reltol=1e-5 vntol=1e-9 abstol=1e-13

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vcm)
alter vref dc = level
let x = v(vdd)
set vsup = "$&x"

* mode 0 is the audio mode, 1 the waveform mode
foreach wideness 0 1
  set name = audio
  if $wideness > 0
    set name = wide
    alter vwide dc = $vsup
  end
  * 0.5 ms of start-up, then the two periods that the post script analyses
  tran 0.5u 2.5m 0 0.5u
  let out = v(outp) - v(outn)
  wrdata lpf_thd_{$name}.dat out
end
.endc
.end
