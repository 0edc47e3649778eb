* captap loop: differential and common-mode loop gain by Tian's method

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* the tia of dac, with both loops opened at its ports
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn fbp fbn cms cmi vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* probes, in anti-phase on the two feedback paths and alone at cms/cmi
vprbp outp fbp dc 0 ac 0
vprbn outn fbn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0
vprbc cms cmi dc 0 ac 0

* bits, set by the control block
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
.include benches/static_taps.inc

.control
op
let x = v(vdd)
set vsup = "$&x"
set wr_singlescale
set wr_vecnames

* codes 101010 (mid-scale, 251 units a side), 000000 and 111111
* the loop counter is a shell variable, because every analysis opens a new plot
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

  * differential, voltage injection then current injection
  alter vprbp acmag=1
  alter vprbn acmag=-1
  ac dec 40 100 2g
  set plotv = $curplot
  alter vprbp acmag=0
  alter vprbn acmag=0
  alter iprbp acmag=1
  alter iprbn acmag=-1
  ac dec 40 100 2g
  set ploti = $curplot
  alter iprbp acmag=0
  alter iprbn acmag=0

  * common mode, voltage injection (cmi is a gate, so current injection adds nothing)
  alter vprbc acmag=1
  ac dec 40 100 2g
  alter vprbc acmag=0

  * Tian's return ratio of each loop
  let tv = -({$plotv}.v(outp) - {$plotv}.v(outn)) / ({$plotv}.v(fbp) - {$plotv}.v(fbn))
  let di = {$ploti}.i(vprbp) - {$ploti}.i(vprbn)
  let ti = -di / (2 + di)
  let tdm = (tv * ti - 1) / (tv + ti + 2)
  let tcm = -v(cms) / v(cmi)
  let tdm_re = real(tdm)
  let tdm_im = imag(tdm)
  let tcm_re = real(tcm)
  let tcm_im = imag(tcm)
  wrdata loop_{$name}.dat tdm_re tdm_im tcm_re tcm_im
end
.endc
.end
