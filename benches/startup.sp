* captap start-up: supply and reference ramped from zero in 1 us

.include circuits/dac.sp
.include circuits/dac_audio.sp
.include circuits/wires.sp
.include circuits/tia.sp

* the supply through 1 Ohm of source resistance, as a regulator and its wiring give it
vsupply supply_source 0 pwl(0 0 1u {vdd})
rsupply supply_source vdd 1
* 100 pF of decoupling on the supply; with the bare 1 Ohm, ff_cold with a
* slow vr stopped on a step too small at 0.4 us, in the ramp
csupply vdd 0 100p
iref vdd iref pwl(0 0 1u 10u)

* clock held low through its kit buffer, so the taps' latches stay transparent
* to their static data and the run needs no clock edges
rclk clk_in 0 100
xclkbuf clk clk_in vdd 0 sg13g2_buf_2

* the logic's reset state: integrator held, trims at 16, comparator and branches off, mid-scale data
rd0 d0 vdd 2k
rd1 d1 0 2k
rd2 d2 vdd 2k
rd3 d3 0 2k
rd4 d4 vdd 2k
rd5 d5 0 2k
rcal cal 0 2k
rref ref 0 2k
rint_rst int_rst vdd 2k
rcmp_en cmp_en 0 2k
rtrim_high trim_high vdd 2k
rtrim_low trim_low 0 2k
rwide wide 0 2k

xdut vdd 0 iref clk d0 d1 d2 d3 d4 d5 cal cal cal cal cal cal ref ref ref int_rst cmp_en
+ trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low trim_high
+ cmp outp outn wide aoutp aoutn dac_audio

cloadp outp 0 2p
cloadn outn 0 2p
rpins aoutp aoutn 10k
cpinp aoutp 0 20p
cpinn aoutn 0 20p
ccmp cmp 0 5f

.control
save v(vdd) v(outp) v(outn) v(aoutp) v(aoutn) v(xdut.xdac.sump) v(xdut.xdac.sumn) v(xdut.xdac.vbp) v(xdut.xdac.vbpc) v(xdut.xdac.vbn)
+ v(xdut.xdac.vbnc) v(xdut.vbtail) v(xdut.xdac.vbcasp) v(xdut.xdac.vbcasn) v(xdut.vbout) v(xdut.xdac.vbload) v(xdut.xdac.vbcmp)
+ v(xdut.xdac.vr) v(xdut.vcm)
tran 1n 10u 0 2n uic

let supply = v(vdd)
let vbp = v(xdut.xdac.vbp)
let vbpc = v(xdut.xdac.vbpc)
let vbn = v(xdut.xdac.vbn)
let vbnc = v(xdut.xdac.vbnc)
let vbtail = v(xdut.vbtail)
let vbcasp = v(xdut.xdac.vbcasp)
let vbcasn = v(xdut.xdac.vbcasn)
let vbout = v(xdut.vbout)
let vbload = v(xdut.xdac.vbload)
let vbcmp = v(xdut.xdac.vbcmp)
let vr = v(xdut.xdac.vr)
let vcm = v(xdut.vcm)
let outcm = (v(outp) + v(outn)) / 2
let stagecm = (v(aoutp) + v(aoutn)) / 2
let sumcm = (v(xdut.xdac.sump) + v(xdut.xdac.sumn)) / 2
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply vbp vbpc vbn vbnc vbtail vbcasp vbcasn vbout vbload vbcmp vr vcm outcm stagecm sumcm
.endc
.end
