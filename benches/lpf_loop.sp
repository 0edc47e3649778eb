* captap lpf_loop: the stage's differential and common-mode return ratios by Tian's method

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* inputs held at a copy of vcm through the tia's output impedance, as in lpf_response
vref vcmref 0 dc 0.5
rsrcp vcmref inp 20
rsrcn vcmref inn 20

* mode line from a gate
vwide widesrc 0 dc 0
rwide widesrc wide 1k

* The stage opened at fbp/fbn. Its feedback resistors and capacitors and its
* CM sense all hang on fbp/fbn, so every path back from the outputs passes the probes.
xlpf vdd 0 inp inn outp outn fbp fbn wide vcm vbtail vbout lpf

* pin load, heavy end of the datasheet's range first (10 kOhm differential,
* 20 pF a pin), then the light end (1 pF a pin, no resistor)
rload outp outn 10k
cloadp outp 0 20p
cloadn outn 0 20p

* probes driven in anti-phase (differential) or in phase (common mode)
vprbp outp fbp dc 0 ac 0
vprbn outn fbn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vcm)
alter vref dc = level
op
let x = v(vdd)
set vsup = "$&x"

foreach heavy 1 0
  set load = heavy
  if $heavy < 1
    set load = light
    alter rload = 1e12
    alter cloadp = 1p
    alter cloadn = 1p
  end

  * mode 0 is the audio mode, 1 the waveform mode
  foreach wideness 0 1
    set name = {$load}_audio
    alter vwide dc = 0
    if $wideness > 0
      set name = {$load}_wide
      alter vwide dc = $vsup
    end

    * voltage injection, then current injection, in each loop
    foreach other -1 1
      if $other < 0
        set loop = dm
      else
        set loop = cm
      end
      * 1000 points a decade, because a narrow resonance past crossover slips
      * between the points of a coarse grid, and the winding count misses it.
      alter vprbp acmag=1
      alter vprbn acmag=$other
      ac dec 1000 100 1g
      set plotv = $curplot
      alter vprbp acmag=0
      alter vprbn acmag=0
      alter iprbp acmag=1
      alter iprbn acmag=$other
      ac dec 1000 100 1g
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
      wrdata lpf_loop_{$name}_{$loop}.dat outp_re outp_im outn_re outn_im fbp_re fbp_im fbn_re fbn_im
+ iprbp_re iprbp_im iprbn_re iprbn_im
    end
  end
end
.endc
.end
