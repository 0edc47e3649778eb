* captap tap_cal: tap current left in the summing nodes while cal is high, 16, 79 and 156 units

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm bias

* clock, cal and data from kit buffers
* cal rises 0.3 ns after the first rising edge and takes over at the falling edge
vclkin clkin 0 pulse(0 {vdd} 25n 0.15n 0.15n 24.85n 50n)
vcalin calin 0 pwl(0 0 25.3n 0 25.45n {vdd})
vlow dlow 0 0
vhigh dhigh 0 {vdd}
xbclk clk clkin vdd 0 sg13g2_buf_2
xbcal cal calin vdd 0 sg13g2_buf_2
xbd0 d0 dlow vdd 0 sg13g2_buf_2
xbd1 d1 dhigh vdd 0 sg13g2_buf_2

* trim at code 16 through the bridge resistance
rt0 t0 0 2k
rt1 t1 0 2k
rt2 t2 0 2k
rt3 t3 0 2k
rt4 t4 dhigh 2k

* taps with their summing nodes and ical held at vr
xtap16d0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sp16d0 sn16d0 ic16d0 tap units=16
xtap16d1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sp16d1 sn16d1 ic16d1 tap units=16
xtap79d0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sp79d0 sn79d0 ic79d0 tap units=79
xtap79d1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sp79d1 sn79d1 ic79d1 tap units=79
xtap156d0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sp156d0 sn156d0 ic156d0 tap units=156
xtap156d1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sp156d1 sn156d1 ic156d1 tap units=156
vsp16d0 sp16d0 0 {vdd/3}
vsn16d0 sn16d0 0 {vdd/3}
vic16d0 ic16d0 0 {vdd/3}
vsp16d1 sp16d1 0 {vdd/3}
vsn16d1 sn16d1 0 {vdd/3}
vic16d1 ic16d1 0 {vdd/3}
vsp79d0 sp79d0 0 {vdd/3}
vsn79d0 sn79d0 0 {vdd/3}
vic79d0 ic79d0 0 {vdd/3}
vsp79d1 sp79d1 0 {vdd/3}
vsn79d1 sn79d1 0 {vdd/3}
vic79d1 ic79d1 0 {vdd/3}
vsp156d0 sp156d0 0 {vdd/3}
vsn156d0 sn156d0 0 {vdd/3}
vic156d0 ic156d0 0 {vdd/3}
vsp156d1 sp156d1 0 {vdd/3}
vsn156d1 sn156d1 0 {vdd/3}
vic156d1 ic156d1 0 {vdd/3}

.control
save i(vsp16d0) i(vsn16d0) i(vic16d0) i(vsp16d1) i(vsn16d1) i(vic16d1)
save i(vsp79d0) i(vsn79d0) i(vic79d0) i(vsp79d1) i(vsn79d1) i(vic79d1)
save i(vsp156d0) i(vsn156d0) i(vic156d0) i(vsp156d1) i(vsn156d1) i(vic156d1)
tran 0.5n 200n

* averages over two whole clock periods, so clock feedthrough cancels
let worst = 0
foreach units 16 79 156
  foreach data d0 d1
    meas tran sump_avg avg i(vsp$units$data) from=100n to=200n > /dev/null
    meas tran sumn_avg avg i(vsn$units$data) from=100n to=200n > /dev/null
    meas tran ical_avg avg i(vic$units$data) from=100n to=200n > /dev/null
    let leak = 100 * (abs(sump_avg) + abs(sumn_avg)) / abs(ical_avg)
    let worst = max(worst, leak)
  end
  let cal_current_ua = 1e6 * abs(ical_avg)
  echo "cal_current_ua_$units = $&cal_current_ua"
end
let cal_leak_pct = worst
echo "cal_leak_pct = $&cal_leak_pct"
.endc
.end
