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
.param release=6012n
vrst rst_n 0 pwl(0 0 {release} 0 {release+0.15n} {vdd})
* random bits through calibration, then zeros, one impulse, zeros
vdin din_source 0 pwl(0 0 5925n 0 5925.15n {vdd} 5975n {vdd} 5975.15n 0 6075n 0 6075.15n {vdd} 6125n {vdd}
+ 6125.15n 0 6325n 0 6325.15n {vdd} 6375n {vdd} 6375.15n 0 6425n 0 6425.15n {vdd} 6675n {vdd}
+ 6675.15n 0 6725n 0 6725.15n {vdd} 6825n {vdd} 6825.15n 0 6975n 0 6975.15n {vdd} 7125n {vdd}
+ 7125.15n 0 7175n 0 7175.15n {vdd} 7325n {vdd} 7325.15n 0 7375n 0 7375.15n {vdd} 7575n {vdd}
+ 7575.15n 0 7925n 0 7925.15n {vdd} 8025n {vdd} 8025.15n 0 8175n 0 8175.15n {vdd} 8275n {vdd}
+ 8275.15n 0 8425n 0 8425.15n {vdd} 8475n {vdd} 8475.15n 0 8675n 0 8675.15n {vdd} 8725n {vdd}
+ 8725.15n 0 9425n 0 9425.15n {vdd} 9475n {vdd} 9475.15n 0) td={din_delay}

.tran 0.05n 9.86u 5.5u 2n
.include benches/calibrate_record.inc
.end
