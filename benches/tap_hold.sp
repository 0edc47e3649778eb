* captap tap_hold: hold requirement of the tap latches for d and cal after the rising clock edge

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iref ref_supply iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* clock into the core through a kit buffer, as the logic's clock pin sees it,
* then along the taps and the comparator with the wire load of dac
vclk clk_source 0 pulse(0 {vdd} 5n 0.15n 0.15n 4.85n 10n)
rclk clk_source clk_in 100
xclkbuf clk clk_in vdd 0 sg13g2_buf_2
xcomparator vdd 0 vr vr clkt low vbcmp cmp comparator

* Every d and cal line flips together through a kit buffer, which stands for
* the flow's output buffer, into the wire load of dac. The control block
* moves the flips.
vdata data_source 0 pwl(0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0)
rdata data_source data_in 100
xbd0 d0 data_in vdd 0 sg13g2_buf_2
xbd1 d1 data_in vdd 0 sg13g2_buf_2
xbd2 d2 data_in vdd 0 sg13g2_buf_2
xbd3 d3 data_in vdd 0 sg13g2_buf_2
xbd4 d4 data_in vdd 0 sg13g2_buf_2
xbd5 d5 data_in vdd 0 sg13g2_buf_2
xbc0 cal0 data_in vdd 0 sg13g2_buf_2
xbc1 cal1 data_in vdd 0 sg13g2_buf_2
xbc2 cal2 data_in vdd 0 sg13g2_buf_2
xbc3 cal3 data_in vdd 0 sg13g2_buf_2
xbc4 cal4 data_in vdd 0 sg13g2_buf_2
xbc5 cal5 data_in vdd 0 sg13g2_buf_2

* wire loads of dac
.include circuits/wires.sp
xwires 0 clk clkt d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5 high low
+ sump sumn ical vr vcm vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp wires

* taps at code 16 into the amplifier, both loops closed as in dac, and ical
* into the calibration path, held in reset with its branches parked
rlow low 0 1
rhigh high vdd 1
xtap0 vdd 0 vbp vbpc clkt d0 cal0 low low low low high sump sumn ical tap units=16
xtap1 vdd 0 vbp vbpc clkt d1 cal1 low low low low high sump sumn ical tap units=79
xtap2 vdd 0 vbp vbpc clkt d2 cal2 low low low low high sump sumn ical tap units=156
xtap3 vdd 0 vbp vbpc clkt d3 cal3 low low low low high sump sumn ical tap units=156
xtap4 vdd 0 vbp vbpc clkt d4 cal4 low low low low high sump sumn ical tap units=79
xtap5 vdd 0 vbp vbpc clkt d5 cal5 low low low low high sump sumn ical tap units=16
.include circuits/tia.sp
xtia vdd 0 sump sumn outp outn outp outn cm cm vbtail vbcasp vbcasn vbout vbload vbn vbnc vcm tia
cloadp outp 0 2p
cloadn outn 0 2p
xcalpath vdd 0 ical vr high high high high vbn vbnc calpath

* Each run flips the lines at a delay after the rising clock edge at 5 ns
* (low to high) and at 15 ns (high to low), and writes its waveforms to
* tap_hold_N.dat. A bisection between a delay at which some latch takes the
* new bit and one at which all hold narrows the delay to 10 ps; tap_hold_post
* judges every run again from its waveforms and finds the requirement.
.control
save vdd clk_in clkt d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5
+ xtap0.dq xtap1.dq xtap2.dq xtap3.dq xtap4.dq xtap5.dq
+ xtap0.cq xtap1.cq xtap2.cq xtap3.cq xtap4.cq xtap5.cq
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let half = $supply / 2
set half = "$&half"

let early = -1e-9
let late = 1e-9
let pass = 0
while late - early gt 10e-12
  if pass eq 0
    let delay = early
  end
  if pass eq 1
    let delay = late
  end
  if pass gt 1
    let delay = (early + late) / 2
  end
  let rise_at = 5e-9 + delay
  let rise_end = rise_at + 0.15e-9
  let fall_at = 15e-9 + delay
  let fall_end = fall_at + 0.15e-9
  alter @vdata[pwl] = [ 0 0 $&rise_at 0 $&rise_end $supply $&fall_at $supply $&fall_end 0 ]
  tran 10p 20n 0 50p

  set run = "$&pass"
  let clock_pin = v(clk_in)
  let clock_tap = v(clkt)
  set columns = "clock_pin clock_tap"
  foreach tap 0 1 2 3 4 5
    let d$tap = v(d$tap)
    let cal$tap = v(cal$tap)
    let dq$tap = v(xtap{$tap}.dq)
    let cq$tap = v(xtap{$tap}.cq)
    set columns = "$columns d$tap cal$tap dq$tap cq$tap"
  end
  wrdata tap_hold_{$run}.dat $columns

  * the next delay: every latch still shows the old bit 4 ns after each edge,
  * read at 9 ns and 19 ns on the 10 ps grid
  linearize
  let held = 1
  foreach latch dq cq
    foreach tap 0 1 2 3 4 5
      let low_bit = v(xtap{$tap}.$latch)[900]
      let high_bit = v(xtap{$tap}.$latch)[1900]
      if low_bit gt $half
        let held = 0
      end
      if high_bit lt $half
        let held = 0
      end
    end
  end
  set held = "$&held"
  destroy all
  if $held eq 1
    let late = delay
  else
    let early = delay
  end
  let pass = pass + 1
end
.endc
.end
