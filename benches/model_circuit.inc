* captap model_circuit: supplies and reset of the whole-circuit run that the model is compared with
* The including deck supplies the harness, din_source and the transient.

* The whole circuit runs at reltol 1e-3, as in the calibrate and stream benches.
.option reltol=1e-3

vdd vdd 0 {vdd}
* the 10 uA reference comes from its own supply, as in the calibrate bench
vref ref_supply 0 {vdd}
iref ref_supply iref 10u

* a 3 us reset with the clock stopped lets the bias settle, as in the calibrate bench
.param clock_start=3025n
.param release=3112n
vrst rst_n 0 pwl(0 0 {release} 0 {release+0.15n} {vdd})
