* captap stream: calibration, a full-scale step, then a 40-bit stream through the stage

.include benches/whole_circuit.inc

* The whole circuit runs at reltol 1e-3. At tt it gave the same trim codes and
* the same weights within 0.01 mV as 1e-4, in 60% of the time.
.option reltol=1e-3

vdd vdd 0 {vdd}
* the 10 uA reference comes from its own supply, so the core's power excludes it
vref ref_supply 0 {vdd}
iref ref_supply iref 10u

* The logic parks the reference branches from the start of reset, which kicks
* vbn; the reset lasts 3 us with the clock stopped, so the bias has settled when
* calibration starts and the quiet stretch costs little simulation time.
.param clock_start=3025n
vrst rst_n 0 pwl(0 0 3112n 0 3112.15n {vdd})
* random bits through calibration, a full-scale step, then a 40-bit stream
* stream_post finds the step and the stream from these times
.param step_start=6625n
.param step_bits=8
.param stream_start={step_start+step_bits*50n}
.param stream_bits=40
.csparam step_start={step_start}
.csparam step_bits={step_bits}
.csparam stream_bits={stream_bits}
.csparam stream_start={stream_start}
vdin din_source 0 pwl(0 0 3025n 0 3025.15n {vdd} 3075n {vdd} 3075.15n 0 3425n 0 3425.15n {vdd}
+ 3475n {vdd} 3475.15n 0 3525n 0 3525.15n {vdd} 3675n {vdd} 3675.15n 0 3775n 0 3775.15n {vdd}
+ 3925n {vdd} 3925.15n 0 4025n 0 4025.15n {vdd} 4075n {vdd} 4075.15n 0 4125n 0 4125.15n {vdd}
+ 4175n {vdd} 4175.15n 0 4225n 0 4225.15n {vdd} 4375n {vdd} 4375.15n 0 4425n 0 4425.15n {vdd}
+ 4625n {vdd} 4625.15n 0 4675n 0 4675.15n {vdd} 4775n {vdd} 4775.15n 0 4875n 0 4875.15n {vdd}
+ 5175n {vdd} 5175.15n 0 5225n 0 5225.15n {vdd} 5275n {vdd} 5275.15n 0 5375n 0 5375.15n {vdd}
+ 5425n {vdd} 5425.15n 0 5475n 0 5475.15n {vdd} 5575n {vdd} 5575.15n 0 5625n 0 5625.15n {vdd}
+ 5675n {vdd} 5675.15n 0 5725n 0 5725.15n {vdd} 5925n {vdd} 5925.15n 0 {step_start} 0
+ {step_start+0.15n} {vdd} {stream_start} {vdd} {stream_start+0.15n} 0 {stream_start+100n} 0
+ {stream_start+100.15n} {vdd} {stream_start+200n} {vdd} {stream_start+200.15n} 0
+ {stream_start+350n} 0 {stream_start+350.15n} {vdd} {stream_start+400n} {vdd}
+ {stream_start+400.15n} 0 {stream_start+550n} 0 {stream_start+550.15n} {vdd}
+ {stream_start+650n} {vdd} {stream_start+650.15n} 0 {stream_start+850n} 0
+ {stream_start+850.15n} {vdd} {stream_start+900n} {vdd} {stream_start+900.15n} 0
+ {stream_start+950n} 0 {stream_start+950.15n} {vdd} {stream_start+1000n} {vdd}
+ {stream_start+1000.15n} 0 {stream_start+1100n} 0 {stream_start+1100.15n} {vdd}
+ {stream_start+1150n} {vdd} {stream_start+1150.15n} 0 {stream_start+1300n} 0
+ {stream_start+1300.15n} {vdd} {stream_start+1350n} {vdd} {stream_start+1350.15n} 0
+ {stream_start+1400n} 0 {stream_start+1400.15n} {vdd} {stream_start+1500n} {vdd}
+ {stream_start+1500.15n} 0 {stream_start+1650n} 0 {stream_start+1650.15n} {vdd}
+ {stream_start+1700n} {vdd} {stream_start+1700.15n} 0 {stream_start+1750n} 0
+ {stream_start+1750.15n} {vdd} {stream_start+1950n} {vdd} {stream_start+1950.15n} 0) td={din_delay}
.control
save v(outp) v(outn) v(aoutp) v(aoutn) v(clk) v(d0) v(rst_n) v(vdd) i(vdd)
* Two clocks past the stream bring the last bit's settled output into the record,
* and 13 more (0.65 us) the stage's response to it. Its group delay at DC is
* 0.54 us at 420 kHz, and 13 clocks still hold it with the RC product 20% high,
* where stream_post would otherwise fail at the slow corners.
let stop = stream_start + (stream_bits + 2 + 13) * 50e-9
tran 0.05n $&stop 0 2n

let vout = v(outp) - v(outn)
let aout = v(aoutp) - v(aoutn)
let clock = v(clk)
let data = v(d0)
let reset = v(rst_n)
let supply = v(vdd)
let supply_current = i(vdd)
let step_at = step_start + 0 * time
let step_length = step_bits + 0 * time
let stream_length = stream_bits + 0 * time
set wr_singlescale
set wr_vecnames
wrdata stream.dat vout aout clock data reset supply supply_current step_at step_length stream_length
.endc
.end
