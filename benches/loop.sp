captap loop: differential and common-mode loop gain by Tian's method

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbcmp vr vcm bias

* ota with a copy of the network in tia.sp, because tia joins cms to cmi
* inside and the common-mode loop must be opened here; keep the two alike
xota vdd 0 sump sumn outp outn cms cmi vbtail vbcasp vbcasn vbout vbn vbnc vcm ota
xrfp fbn sump 0 rppd w=1u l=5.95u
xrfn fbp sumn 0 rppd w=1u l=5.95u
xcfp fbn sump cap_cmim w=10u l=10u
xcfn fbp sumn cap_cmim w=10u l=10u
cwip sump 0 30f
cwin sumn 0 30f
cwop outp 0 20f
cwon outn 0 20f
cloadp outp 0 2p
cloadn outn 0 2p

* probes, in anti-phase on the two feedback paths and alone at cms/cmi
vprbp outp fbp dc 0 ac 0
vprbn outn fbn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0
vprbc cms cmi dc 0 ac 0

* static tap controls through a buffer's output resistance
* clk is held low, so every tap latch is transparent and follows its bit
vclk clks 0 0
rclk clks clk 2k
vcal cals 0 0
rcal cals cal 2k
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
rtrim4 vdd t4 2k
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
rd0 d0s d0 2k
rd1 d1s d1 2k
rd2 d2s d2 2k
rd3 d3s d3 2k
rd4 d4s d4 2k
rd5 d5s d5 2k

* taps, ical parked on vr as after calibration
xtap0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16
xtap1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap2 vdd 0 vbp vbpc clk d2 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap3 vdd 0 vbp vbpc clk d3 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap4 vdd 0 vbp vbpc clk d4 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap5 vdd 0 vbp vbpc clk d5 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16

.control
* results are kept in shell variables, because every analysis opens a new plot
set pmmin = 180
set cmpmmin = 180
set ugfmid = 0
set gainmid = 0
op
let x = v(vdd)
set vsup = "$&x"

* codes 101010 (mid-scale, 251 units a side), 000000 and 111111
let code = 0
while code < 3
  set codes = "$&code"
  if code = 0
    alter vd1 dc=$vsup
    alter vd3 dc=$vsup
    alter vd5 dc=$vsup
  end
  if code = 1
    alter vd1 dc=0
    alter vd3 dc=0
    alter vd5 dc=0
  end
  if code = 2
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

  let tv = -({$plotv}.v(outp) - {$plotv}.v(outn)) / ({$plotv}.v(fbp) - {$plotv}.v(fbn))
  let di = {$ploti}.i(vprbp) - {$ploti}.i(vprbn)
  let ti = -di / (2 + di)
  let tdm = (tv * ti - 1) / (tv + ti + 2)
  let tcm = -v(cms) / v(cmi)

  * first downward 0 dB crossing, phase wrapped into (-360, 0]
  * The common-mode gain starts near -180 degrees. With cms/cmi open, the
  * input common mode follows the outputs through Rf and the tail conductance
  * closes a slow positive loop, which moves the margin by only a few degrees.
  let loop = 0
  while loop < 2
    if loop = 0
      let gain = db(tdm)
      let phase = 180 / pi * cph(tdm)
    else
      let gain = db(tcm)
      let phase = 180 / pi * cph(tcm)
    end
    let npts = length(gain)
    let k = 1
    let idx = 0
    while k < npts
      if idx = 0
        if gain[k-1] ge 0
          if gain[k] lt 0
            let idx = k
          end
        end
      end
      let k = k + 1
    end
    let margin = 0
    let fcross = 0
    if idx > 0
      let a = gain[idx-1] / (gain[idx-1] - gain[idx])
      let fa = real(frequency[idx-1])
      let fb = real(frequency[idx])
      let fcross = fa * exp(a * ln(fb / fa))
      let ph = phase[idx-1] + a * (phase[idx] - phase[idx-1])
      let margin = 180 + ph - 360 * ceil(ph / 360)
    end
    if loop = 0
      let x = min($pmmin, margin)
      set pmmin = "$&x"
      if $codes = 0
        let x = fcross / 1e6
        set ugfmid = "$&x"
        let x = gain[0]
        set gainmid = "$&x"
      end
    else
      let x = min($cmpmmin, margin)
      set cmpmmin = "$&x"
    end
    let loop = loop + 1
  end
  let code = $codes + 1
end
echo "pm_deg = $pmmin"
echo "cmfb_pm_deg = $cmpmmin"
echo "ugf_mhz = $ugfmid"
echo "dc_gain_db = $gainmid"
.endc
.end
