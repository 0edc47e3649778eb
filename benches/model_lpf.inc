* captap model_lpf: AC response of the reconstruction stage alone in both modes

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* The inputs sit on a copy of vcm set to the bias line's own level, because a
* source tied to vcm itself would carry the network's current into the line.
vref vcmref 0 dc 0.5

* amplifier's outputs, 20 Ohm of closed-loop output impedance each
vinp srcp vcmref dc 0 ac 0.5
vinn srcn vcmref dc 0 ac -0.5
rsrcp srcp inp 20
rsrcn srcn inn 20

* mode line from a gate, low for the audio mode
vwide widesrc 0 dc 0
rwide widesrc wide 1k

* both loops closed as in dac_audio, the pins' load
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
let supply = v(vdd)
set high = "$&supply"

* 0 is the audio mode, 1 the waveform mode
foreach wideness 0 1
  set mode = audio
  if $wideness > 0
    set mode = wide
    alter vwide dc = $high
  end
  ac dec 20 1k 20meg
  let gain_re = real((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  let gain_im = imag((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
  wrdata lpf_{$mode}.dat gain_re gain_im
end
.endc
