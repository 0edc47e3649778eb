* captap calibrate: reset, trim of the six taps by the logic, then an impulse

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
.param release=3112n
vrst rst_n 0 pwl(0 0 {release} 0 {release+0.15n} {vdd})
* random bits through calibration, then zeros, one impulse, zeros
vdin din_source 0 pwl(0 0 3025n 0 3025.15n {vdd} 3075n {vdd} 3075.15n 0 3175n 0 3175.15n {vdd} 3225n {vdd}
+ 3225.15n 0 3425n 0 3425.15n {vdd} 3475n {vdd} 3475.15n 0 3525n 0 3525.15n {vdd} 3775n {vdd}
+ 3775.15n 0 3825n 0 3825.15n {vdd} 3925n {vdd} 3925.15n 0 4075n 0 4075.15n {vdd} 4225n {vdd}
+ 4225.15n 0 4275n 0 4275.15n {vdd} 4425n {vdd} 4425.15n 0 4475n 0 4475.15n {vdd} 4675n {vdd}
+ 4675.15n 0 5025n 0 5025.15n {vdd} 5125n {vdd} 5125.15n 0 5275n 0 5275.15n {vdd} 5375n {vdd}
+ 5375.15n 0 5525n 0 5525.15n {vdd} 5575n {vdd} 5575.15n 0 5775n 0 5775.15n {vdd} 5825n {vdd}
+ 5825.15n 0 6525n 0 6525.15n {vdd} 6575n {vdd} 6575.15n 0) td={din_delay}

.tran 0.05n 6.96u 0 2n
.include benches/calibrate_record.inc
.end
