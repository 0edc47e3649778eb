* static taps: six taps held by static controls, bits from the deck's d0s to d5s

* controls through a buffer's output resistance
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
rd0 d0s d0 2k
rd1 d1s d1 2k
rd2 d2s d2 2k
rd3 d3s d3 2k
rd4 d4s d4 2k
rd5 d5s d5 2k

* taps at code 16, ical parked on vr as after calibration
xtap0 vdd 0 vbp vbpc clk d0 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16
xtap1 vdd 0 vbp vbpc clk d1 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap2 vdd 0 vbp vbpc clk d2 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap3 vdd 0 vbp vbpc clk d3 cal t0 t1 t2 t3 t4 sump sumn vr tap units=156
xtap4 vdd 0 vbp vbpc clk d4 cal t0 t1 t2 t3 t4 sump sumn vr tap units=79
xtap5 vdd 0 vbp vbpc clk d5 cal t0 t1 t2 t3 t4 sump sumn vr tap units=16
