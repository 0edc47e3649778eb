* captap model_stage_load: the reconstruction stage on the amplifier's outputs, as in dac_audio
* The including deck supplies outp, outn and the bias lines vcm, vbtail and vbout.

* audio mode, feedback ends joined to the outputs, the pins' load
rwide wide 0 2k
xlpf vdd 0 outp outn aoutp aoutn aoutp aoutn wide vcm vbtail vbout lpf
rpins aoutp aoutn 10k
cpinp aoutp 0 20p
cpinn aoutn 0 20p
