* captap lpf_response: the stage's AC response in both modes

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* The inputs sit on a copy of vcm that the control block sets to the bias
* line's own level. Tied to vcm itself, the network's resistors would let the
* operating point settle with vcm dragged down by outputs stuck at ground.
vref vcmref 0 dc 0.5

* tia outputs, 20 Ohm of closed-loop output impedance each
vinp srcp vcmref dc 0 ac 0.5
vinn srcn vcmref dc 0 ac -0.5
rsrcp srcp inp 20
rsrcn srcn inn 20

* mode line from a gate, low for the audio mode
vwide widesrc 0 dc 0
rwide widesrc wide 1k

* stage with both loops closed, as in dac_audio, and its pin load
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
op
let x = v(vdd)
set vsup = "$&x"

* mode 0 is the audio mode, 1 the waveform mode
foreach wideness 0 1
  set mode = audio
  if $wideness > 0
    set mode = wide
    alter vwide dc = $vsup
  end
  ac dec 50 10 20meg
  let gain_re = real((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  let gain_im = imag((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  wrdata lpf_response_{$mode}.dat gain_re gain_im
end
.endc
.end
