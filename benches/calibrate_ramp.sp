* captap calibrate after power-up: supply and reference ramped in 1 us, reset released 5 us later

.include benches/whole_circuit.inc

* The whole circuit runs at reltol 1e-3. At tt it gave the same trim codes and
* the same weights within 0.01 mV as 1e-4, in 60% of the time.
.option reltol=1e-3

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)

* The clock starts 4.9 us after the ramp, a few cycles ahead of the reset's
* release, since nothing but the bias moves before then.
.param clock_start=5925n
vrst rst_n 0 pwl(0 0 6012n 0 6012.15n {vdd})
* random bits through calibration, then zeros, one impulse, zeros
vdin din 0 pwl(0 0 5925n 0 5925.15n {vdd} 5975n {vdd} 5975.15n 0 6075n 0 6075.15n {vdd} 6125n {vdd}
+ 6125.15n 0 6325n 0 6325.15n {vdd} 6375n {vdd} 6375.15n 0 6425n 0 6425.15n {vdd} 6675n {vdd}
+ 6675.15n 0 6725n 0 6725.15n {vdd} 6825n {vdd} 6825.15n 0 6975n 0 6975.15n {vdd} 7125n {vdd}
+ 7125.15n 0 7175n 0 7175.15n {vdd} 7325n {vdd} 7325.15n 0 7375n 0 7375.15n {vdd} 7575n {vdd}
+ 7575.15n 0 7925n 0 7925.15n {vdd} 8025n {vdd} 8025.15n 0 8175n 0 8175.15n {vdd} 8275n {vdd}
+ 8275.15n 0 8425n 0 8425.15n {vdd} 8475n {vdd} 8475.15n 0 8675n 0 8675.15n {vdd} 8725n {vdd}
+ 8725.15n 0 9425n 0 9425.15n {vdd} 9475n {vdd} 9475.15n 0)
.control
save v(outp) v(outn) v(clk) v(d0) v(rst_n) v(done) v(xdut.vr)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19)
+ v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29)
tran 0.05n 9.86u 5.5u 2n

let vout = v(outp) - v(outn)
let clock = v(clk)
let data = v(d0)
let reset = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata calibrate.dat vout clock data reset

* trim codes at the end of the run
let last = length(time) - 1
let half = v(rst_n)[last] / 2
let code0 = 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half) + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + 1*(v(trim0)[last] gt half)
echo "trim_code0 = $&code0"
let code1 = 16*(v(trim9)[last] gt half) + 8*(v(trim8)[last] gt half) + 4*(v(trim7)[last] gt half) + 2*(v(trim6)[last] gt half) + 1*(v(trim5)[last] gt half)
echo "trim_code1 = $&code1"
let code2 = 16*(v(trim14)[last] gt half) + 8*(v(trim13)[last] gt half) + 4*(v(trim12)[last] gt half) + 2*(v(trim11)[last] gt half) + 1*(v(trim10)[last] gt half)
echo "trim_code2 = $&code2"
let code3 = 16*(v(trim19)[last] gt half) + 8*(v(trim18)[last] gt half) + 4*(v(trim17)[last] gt half) + 2*(v(trim16)[last] gt half) + 1*(v(trim15)[last] gt half)
echo "trim_code3 = $&code3"
let code4 = 16*(v(trim24)[last] gt half) + 8*(v(trim23)[last] gt half) + 4*(v(trim22)[last] gt half) + 2*(v(trim21)[last] gt half) + 1*(v(trim20)[last] gt half)
echo "trim_code4 = $&code4"
let code5 = 16*(v(trim29)[last] gt half) + 8*(v(trim28)[last] gt half) + 4*(v(trim27)[last] gt half) + 2*(v(trim26)[last] gt half) + 1*(v(trim25)[last] gt half)
echo "trim_code5 = $&code5"
let codes = vector(6)
let codes[0] = code0
let codes[1] = code1
let codes[2] = code2
let codes[3] = code3
let codes[4] = code4
let codes[5] = code5
let trim_margin = vecmin(codes)
if 31 - vecmax(codes) lt trim_margin
  let trim_margin = 31 - vecmax(codes)
end
echo "trim_margin = $&trim_margin"

* taps of a pair meet the same branch, so without mismatch their codes agree
let pair_code_split = abs(code0 - code5)
if abs(code1 - code4) gt pair_code_split
  let pair_code_split = abs(code1 - code4)
end
if abs(code2 - code3) gt pair_code_split
  let pair_code_split = abs(code2 - code3)
end
echo "pair_code_split = $&pair_code_split"

* largest movement of vr while the taps and branches switch in and out of ical
meas tran vr_quiet avg v(xdut.vr) from=5.95u to=6.0u
meas tran vr_high max v(xdut.vr) from=6.05u to=9.2u
meas tran vr_low min v(xdut.vr) from=6.05u to=9.2u
let vr_swing_mv = 1e3 * (vr_high - vr_quiet)
if vr_swing_mv lt 1e3 * (vr_quiet - vr_low)
  let vr_swing_mv = 1e3 * (vr_quiet - vr_low)
end
echo "vr_swing_mv = $&vr_swing_mv"

meas tran done_ns when v(done)=0.5 rise=1
let done_cycles = (done_ns - 6012e-9) / 50e-9
echo "done_cycles = $&done_cycles"
.endc
.end
