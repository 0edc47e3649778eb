* captap stream: calibration, a full-scale step, then a 40-bit stream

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
vdin din_source 0 pwl(0 0 3025n 0 3025.15n {vdd} 3075n {vdd} 3075.15n 0 3425n 0 3425.15n {vdd} 3475n {vdd}
+ 3475.15n 0 3525n 0 3525.15n {vdd} 3675n {vdd} 3675.15n 0 3775n 0 3775.15n {vdd} 3925n {vdd}
+ 3925.15n 0 4025n 0 4025.15n {vdd} 4075n {vdd} 4075.15n 0 4125n 0 4125.15n {vdd} 4175n {vdd}
+ 4175.15n 0 4225n 0 4225.15n {vdd} 4375n {vdd} 4375.15n 0 4425n 0 4425.15n {vdd} 4625n {vdd}
+ 4625.15n 0 4675n 0 4675.15n {vdd} 4775n {vdd} 4775.15n 0 4875n 0 4875.15n {vdd} 5175n {vdd}
+ 5175.15n 0 5225n 0 5225.15n {vdd} 5275n {vdd} 5275.15n 0 5375n 0 5375.15n {vdd} 5425n {vdd}
+ 5425.15n 0 5475n 0 5475.15n {vdd} 5575n {vdd} 5575.15n 0 5625n 0 5625.15n {vdd} 5675n {vdd}
+ 5675.15n 0 5725n 0 5725.15n {vdd} 5925n {vdd} 5925.15n 0 6625n 0 6625.15n {vdd} 7025n {vdd}
+ 7025.15n 0 7125n 0 7125.15n {vdd} 7225n {vdd} 7225.15n 0 7375n 0 7375.15n {vdd} 7425n {vdd}
+ 7425.15n 0 7575n 0 7575.15n {vdd} 7675n {vdd} 7675.15n 0 7875n 0 7875.15n {vdd} 7925n {vdd}
+ 7925.15n 0 7975n 0 7975.15n {vdd} 8025n {vdd} 8025.15n 0 8125n 0 8125.15n {vdd} 8175n {vdd}
+ 8175.15n 0 8325n 0 8325.15n {vdd} 8375n {vdd} 8375.15n 0 8425n 0 8425.15n {vdd} 8525n {vdd}
+ 8525.15n 0 8675n 0 8675.15n {vdd} 8725n {vdd} 8725.15n 0 8775n 0 8775.15n {vdd} 8975n {vdd}
+ 8975.15n 0) td={din_delay}
.control
save v(outp) v(outn) v(clk) v(d0) v(rst_n) v(vdd) i(vdd)
tran 0.05n 9.08u 0 2n

let vout = v(outp) - v(outn)
let clock = v(clk)
let data = v(d0)
let reset = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata stream.dat vout clock data reset

* supply power over the step and the stream, after calibration
meas tran supply_avg avg i(vdd) from=6.6u to=9.0u
let power_mw = -1e3 * supply_avg * v(vdd)[0]
echo "power_mw = $&power_mw"
.endc
.end
