* captap ota_gain: open-loop differential DC gain of the amplifier in tia

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
.include circuits/bias.sp
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* differential test current into the summing nodes, AC only
itestp 0 sump dc 0 ac 1
itestn sumn 0 dc 0 ac 1

* bits, set by the control block
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
.include circuits/tap.sp
.include benches/static_taps.inc

.control
* output and summing-node differences at 10 Hz, with the loop closed through
* Rf; each code appends its row to ota_gain.dat
set wr_singlescale
set wr_vecnames
set appendwrite
op
let x = v(vdd)
set vsup = "$&x"
foreach name 101010 000000 111111
  if $name = 101010
    alter vd1 dc=$vsup
    alter vd3 dc=$vsup
    alter vd5 dc=$vsup
    set code = 42
  end
  if $name = 0
    alter vd1 dc=0
    alter vd3 dc=0
    alter vd5 dc=0
    set code = 0
  end
  if $name = 111111
    alter vd0 dc=$vsup
    alter vd1 dc=$vsup
    alter vd2 dc=$vsup
    alter vd3 dc=$vsup
    alter vd4 dc=$vsup
    alter vd5 dc=$vsup
    set code = 63
  end
  ac lin 2 10 20
  let out_re = real(v(outp) - v(outn))
  let out_im = imag(v(outp) - v(outn))
  let sum_re = real(v(sump) - v(sumn))
  let sum_im = imag(v(sump) - v(sumn))
  let code = $code + 0 * out_re
  wrdata ota_gain.dat code out_re out_im sum_re sum_im
end
.endc
.end
