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
rclkt clk clkt 20
cclkt clkt 0 30f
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
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
ccal0 cal0 0 20f
ccal1 cal1 0 20f
ccal2 cal2 0 20f
ccal3 cal3 0 20f
ccal4 cal4 0 20f
ccal5 cal5 0 20f

* taps at code 16 into summing nodes and ical held at vr
rlow low 0 1
rhigh high vdd 1
xtap0 vdd 0 vbp vbpc clkt d0 cal0 low low low low high sum sum sum tap units=16
xtap1 vdd 0 vbp vbpc clkt d1 cal1 low low low low high sum sum sum tap units=79
xtap2 vdd 0 vbp vbpc clkt d2 cal2 low low low low high sum sum sum tap units=156
xtap3 vdd 0 vbp vbpc clkt d3 cal3 low low low low high sum sum sum tap units=156
xtap4 vdd 0 vbp vbpc clkt d4 cal4 low low low low high sum sum sum tap units=79
xtap5 vdd 0 vbp vbpc clkt d5 cal5 low low low low high sum sum sum tap units=16
esum sum 0 vr 0 1

* Each run flips the lines at a delay after the rising clock edge at 5 ns
* (low to high) and at 15 ns (high to low). Every latch must still show the
* old bit 4 ns after the edge. A bisection between a delay at which some latch
* takes the new bit and one at which all hold finds the shortest holding
* delay within 10 ps. hold_ns is that time from the clock at the buffer's
* input (the logic's clock pin) to the latest line at a tap pin, and
* hold_tap_ns the same from the taps' own clock.
.control
save vdd clk_in clkt d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5
+ xtap0.dq xtap1.dq xtap2.dq xtap3.dq xtap4.dq xtap5.dq
+ xtap0.cq xtap1.cq xtap2.cq xtap3.cq xtap4.cq xtap5.cq
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let half = $supply / 2
set half = "$&half"

let early = -1e-9
let late = 1e-9
let runs = 0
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

  * clock at the logic's pin and at the taps
  meas tran clock_pin when v(clk_in) = $half rise=1 > /dev/null
  meas tran clock_tap when v(clkt) = $half rise=1 > /dev/null
  meas tran clock_pin2 when v(clk_in) = $half rise=2 > /dev/null
  meas tran clock_tap2 when v(clkt) = $half rise=2 > /dev/null

  * latest line at a tap pin, each edge
  let arrive = 0
  let arrive2 = 0
  foreach line d0 d1 d2 d3 d4 d5 cal0 cal1 cal2 cal3 cal4 cal5
    meas tran edge when v($line) = $half rise=1 > /dev/null
    meas tran edge2 when v($line) = $half fall=1 > /dev/null
    let arrive = max(arrive, edge)
    let arrive2 = max(arrive2, edge2)
  end

  * old bits 4 ns after each edge
  let held = 1
  foreach latch dq cq
    foreach tap 0 1 2 3 4 5
      meas tran low_bit find v(xtap{$tap}.$latch) at=9n > /dev/null
      meas tran high_bit find v(xtap{$tap}.$latch) at=19n > /dev/null
      if low_bit gt $half
        let held = 0
      end
      if high_bit lt $half
        let held = 0
      end
    end
  end
  let from_pin = 1e9 * max(arrive - clock_pin, arrive2 - clock_pin2)
  let from_tap = 1e9 * max(arrive - clock_tap, arrive2 - clock_tap2)
  set held = "$&held"
  set from_pin = "$&from_pin"
  set from_tap = "$&from_tap"
  destroy all

  * the two ends must bracket the requirement
  if pass eq 0
    if $held eq 1
      echo "tap_hold: every latch held at the earliest delay"
      quit 1
    end
  end
  if pass eq 1
    if $held eq 0
      echo "tap_hold: a latch took the new bit at the latest delay"
      quit 1
    end
  end
  if $held eq 1
    let late = delay
    let hold_ns = $from_pin
    let hold_tap_ns = $from_tap
  else
    let early = delay
  end
  let pass = pass + 1
end

echo "runs = $&pass"
echo "hold_ns = $&hold_ns"
echo "hold_tap_ns = $&hold_tap_ns"
.endc
.end
