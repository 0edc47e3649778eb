* captap loop: differential and common-mode return ratios by Tian's method

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* The tia of dac, opened at fbp/fbn. Rf, Cf and the CM sense all hang on
* fbp/fbn, so every path from the outputs back to them passes the probes.
.include circuits/tia.sp
.include circuits/wires.sp
xtia vdd 0 sump sumn outp outn fbp fbn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p

* next stage
.include benches/stage_load.inc

* wire loads of dac; cal and the comparator lines are static here
xwires 0 clk clkt d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal 0 0
+ sump sumn vr vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* probes on the two feedback paths, driven in anti-phase (differential)
* or in phase (common mode)
vprbp outp fbp dc 0 ac 0
vprbn outn fbn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0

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
* every analysis opens a new plot, so the runs are named by shell variables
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

  * voltage injection, then current injection, in each mode
  foreach other -1 1
    if $other < 0
      set mode = dm
    else
      set mode = cm
    end
    alter vprbp acmag=1
    alter vprbn acmag=$other
    ac dec 40 100 2g
    set plotv = $curplot
    alter vprbp acmag=0
    alter vprbn acmag=0
    alter iprbp acmag=1
    alter iprbn acmag=$other
    ac dec 40 100 2g
    alter iprbp acmag=0
    alter iprbn acmag=0

    * node voltages of the first run and probe currents of the second
    let outp_re = real({$plotv}.v(outp))
    let outp_im = imag({$plotv}.v(outp))
    let outn_re = real({$plotv}.v(outn))
    let outn_im = imag({$plotv}.v(outn))
    let fbp_re = real({$plotv}.v(fbp))
    let fbp_im = imag({$plotv}.v(fbp))
    let fbn_re = real({$plotv}.v(fbn))
    let fbn_im = imag({$plotv}.v(fbn))
    let iprbp_re = real(i(vprbp))
    let iprbp_im = imag(i(vprbp))
    let iprbn_re = real(i(vprbn))
    let iprbn_im = imag(i(vprbn))
    wrdata loop_{$name}_{$mode}.dat outp_re outp_im outn_re outn_im fbp_re fbp_im fbn_re fbn_im
+ iprbp_re iprbp_im iprbn_re iprbn_im
  end
end
.endc
.end
