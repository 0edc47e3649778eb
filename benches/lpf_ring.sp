* captap lpf_ring: the stage in closed loop at its pin load, left alone and then kicked

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* inputs on a copy of vcm through the tia's output impedance, as in lpf_response
vref vcmref 0 dc 0.5
rsrcp vcmref inp 20
rsrcn vcmref inn 20

* mode line from a gate
vwide widesrc 0 dc {wide * vdd}
rwide widesrc wide 1k

* The load is one end of the datasheet's range: 10 kOhm differential with
* 20 pF a pin (heavy = 1), or 1 pF a pin and no resistor (heavy = 0).
xlpf vdd 0 inp inn outp outn outp outn wide vcm vbtail vbout lpf
rload outp outn {1 / (heavy / 10k + 1e-12)}
cloadp outp 0 {1p + heavy * 19p}
cloadn outn 0 {1p + heavy * 19p}

* 20 uA for 1 ns into outp and out of outn, 0.2 us after the operating point
ikick outn outp pulse(0 20u 0.2u 0.1n 0.1n 1n 1)

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vcm)
alter vref dc = level

* Steps of at most 0.05 ns: gear with larger steps damps a tone of 20 to
* 90 MHz, where the stage's inner loops would ring.
tran 0.05n 1.3u 0 0.05n
let out = v(outp) - v(outn)
wrdata lpf_ring.dat out
.endc
.end
