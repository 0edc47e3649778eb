* Reconstruction stage on the amplifier's outputs, as dac_audio holds it, in the audio mode
xlpf vdd 0 outp outn aoutp aoutn aoutp aoutn wide vcm vbtail vbout lpf
rwide wide 0 2k
coutp outp 0 10f
coutn outn 0 10f

* pins' load
rpins aoutp aoutn 10k
cpinp aoutp 0 20p
cpinn aoutn 0 20p
