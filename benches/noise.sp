* captap noise: audio-band output noise of tia at static codes

* These are estimates at static codes. ngspice has no periodic noise analysis and
* its devices are silent in transient, so the idle stream's noise is built from
* these runs by the post script.

* supply and reference; iref is an ideal, noiseless 10 uA
vdd vdd 0 {vdd}
iref vdd iref dc 10u ac 1
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* amplifier, both loops closed as in dac
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* wire loads of dac
* the static clock drives the taps on clk, so the clock wire hangs off it
.include circuits/wires.sp
xwires 0 clkw clk d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal 0 0
+ sump sumn vr vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* bits, set by the control block
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
.include benches/static_taps.inc

* Rf's value and the temperature for the post script's thermal floor
* The replica has a source across it, so its noise never reaches the outputs.
vrfr rfr 0 0.1
xrfr rfr 0 0 rppd w=1u l=5.95u
btemp tk 0 v=temper+273.15

.control
* devices inside the choppers, by instance path, none while the amplifier is static
echo "chop_hz=0" > chopped.txt
echo "devices=" >> chopped.txt

set filetype=binary
set wr_singlescale
set wr_vecnames
set appendwrite
op
let x = v(vdd)
set vsup = "$&x"

* codes 101010 (mid-scale), 000000 and 111111
* every noise run leaves a spectrum plot and then a plot of totals, so the
* spectrum is the previous plot
foreach name 101010 000000 111111
  if $name = 101010
    alter vd1 dc=$vsup
    alter vd3 dc=$vsup
    alter vd5 dc=$vsup
  end
  if $name = 0
    alter vd1 dc=0
    alter vd3 dc=0
    alter vd5 dc=0
  end
  if $name = 111111
    alter vd0 dc=$vsup
    alter vd1 dc=$vsup
    alter vd2 dc=$vsup
    alter vd3 dc=$vsup
    alter vd4 dc=$vsup
    alter vd5 dc=$vsup
  end

  * levels at this code, one row each in noise_op.dat
  op
  let code = $name
  let supply = v(vdd)
  let out_p = v(outp)
  let out_n = v(outn)
  let common = v(vcm)
  let rf_ohm = 0.1 / abs(i(vrfr))
  let temp_k = v(tk)
  wrdata noise_op.dat code supply out_p out_n common rf_ohm temp_k

  * one summary point per frequency keeps every device's contribution
  * KLU gives wrong .noise results, so the post script checks the log for SPARSE
  noise v(outp,outn) iref dec 20 10 10meg 1
  setplot previous
  write noise_{$name}.raw
end
.endc
.end
