# captap

captap is a self-calibrating semi-digital FIR reconstruction DAC for IHP SG13G2 at 1.2 V. It takes the 1-bit stream of a microcontroller's delta-sigma modulator at 20 MHz and turns it into a differential voltage. A six-stage shift register drives six PMOS current taps weighted 16:79:156:156:79:16 (502 units of 0.5 uA), which sum in the virtual grounds of a fully differential transimpedance amplifier. The filtering happens in the current domain, before any analog filter. Because the taps are symmetric and even in number, the response has a zero at fs/2 (10 MHz), and its depth is set only by the mismatch inside the pairs (0,5), (1,4) and (2,3). After reset a successive-approximation loop trims every tap against a reference branch of its nominal weight, so that the notch is deep.

```
 din --> shift register (6) --d[5:0]--> tap0 tap1 tap2 tap3 tap4 tap5 --sump/sumn--> TIA (ota, Rf, Cf) --> outp/outn
            cal controller --trim[29:0], cal[5:0]-->  |  (cal switch of each tap)
                 ^     +--ref_en[2:0], int_rst--> calpath: Cint, reset, branches 16/79/156 <-- ical
                 +------------ cmp <-- comparator (preamplifier + StrongARM) <-- ical, vr
 iref --> bias (cascoded mirrors) --> vbp vbpc vbn vbnc, amplifier and comparator bias, vr, vcm
```

## Results

Every figure below comes from the sign-off run `signoff run signoff/dac.toml` of this design (its table is `build/signoff/dac/spec/table.md`), simulated on the schematic netlists with estimated wire loads. Nothing here is from an extracted layout or from the real-number model, neither of which exists yet. "Corners" is the worst over tt, ss_cold, ss_hot and ff_cold, and over 5 fixed-seed mismatch samples at each corner where the row has samples.

| Row | Limit | tt | Corners | Status |
|---|---|---|---|---|
| Tap weight error after trim (mismatch) | at most 2% | 0.39 to 1.39% | 1.39% | met |
| fs/2 notch depth, from the calibrated weights | at least 32 dB (stretch 40) | 54.5 to 70.8 dB | 54.5 dB | met |
| Calibration done and first valid output | at most 100 cycles | 62.8 | 62.8 | met |
| Full scale, differential peak to peak | 0.64 to 0.96 V | 0.803 V | 0.722 to 0.889 V | met |
| Stream error, typical | at most 1% of full scale | 0.18% | | met |
| Stream error over corners | at most 2% of full scale | 0.18% | 0.19% | met |
| Supply power after calibration | at most 2.4 mW | 1.78 mW | | met |
| Start-up from a 1 us supply ramp | at most 5 us | 1.9 us | 2.1 us | met |
| Full-scale settling to 1% | at most 25 ns, extracted amplifier | 16.1 ns on the schematic | 21.9 ns on the schematic | open, no layout |
| Differential loop phase margin | at least 55 deg, extracted amplifier | 78.6 deg on the schematic | 75.0 deg on the schematic | open, no layout |
| Common-mode loop phase margin | at least 55 deg, extracted amplifier | 78.3 deg on the schematic | 75.6 deg on the schematic | open, no layout |
| Model against transistors | at most 2% of full scale | | | open, no model |
| Controller bench, reset test, flow | no failures, no unknowns, no violations or negative slack | | | open, not built |

The rows of the design review, in the same run:

| Row | Limit | tt | Corners |
|---|---|---|---|
| Summing-node difference over all 64 codes | at most 2 mV | 0.66 mV | 1.17 mV |
| Smaller input device's share of the tail | at least 10% | 49.8% | 49.6% |
| Output distance from either rail, full-scale codes | at least 0.15 V | 0.30 V | 0.25 V |
| Output stage Vds over Vdsat | at least 50 mV | 163 mV | 87 mV |
| Input-pair tail Vds over Vdsat | at least 0 mV | 195 mV | 60 mV |
| Current left in the summing nodes with cal high | at most 0.05% | 0.0003% | 0.0017% |
| Smallest and largest trim step | 0.375 to 0.625% | 0.49 to 0.51% | 0.44 to 0.57% |
| Comparator offset, 5 samples a corner | at most 3.5 mV | 1.02 mV | 1.02 mV |
| Trim codes' distance from 0 and 31 | at least 1 | 15 | 15 |
| Code difference inside a pair, no mismatch | at most 1 | 1 | 1 |
| Tap error with reset released 5 us after the supply ramp | at most 2% | 0.34% | |

One whole-circuit run takes, on one core of this machine inside the sign-off run: `calibrate` 5.9 min at tt and 6.4 min at ss_cold, `stream` 8.7 min at tt and 9.1 min at ss_cold, `calibrate_ramp` 6.1 min at tt. `bash .ci/run` in a clean clone took 32 minutes on 8 cores (212 CPU-minutes), most of it the 24 `calibrate` runs.

### Crossed corners

The locked corners move the devices, the passives and the supply together. `signoff/crossed.toml` runs the short benches at seven more corners where they pull against each other, with the same cells and simulator settings.

| Corner | Process | Supply | Temperature | Passives | What it stresses |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs | slow devices against fast passives |
| ff_hot_wcs | ff | 1.08 V | 105 C | wcs | fast devices against slow passives |
| ff_hot | ff | 1.32 V | 105 C | bcs | most current and leakage |
| sf_cold, sf_hot | sf | 1.08 V, 1.32 V | -40 C, 105 C | typical | slow NMOS sinks and branches against fast PMOS taps |
| fs_cold, fs_hot | fs | 1.08 V, 1.32 V | -40 C, 105 C | typical | the reverse |

Every bench was run once at every crossed corner on the schematic, without mismatch except where noted. Nothing failed, and every block kept doing its job. The taps stay within 0.65% of their reference branches at code 16 (the trim reaches 8%), and the summing nodes sit within 23 mV of vr (VDD/3). The last column is the worst of the four locked corners.

| Figure | Limit | ss_cold_bcs | ff_hot_wcs | ff_hot | sf_cold | fs_cold | sf_hot | fs_hot | Locked |
|---|---|---|---|---|---|---|---|---|---|
| Summing-node difference (mV) | at most 2 | 0.48 | 1.50 | 1.32 | 0.49 | 0.53 | 1.09 | 0.95 | 1.17 |
| Smaller input device's share (%) | at least 10 | 49.8 | 49.5 | 49.6 | 49.8 | 49.8 | 49.6 | 49.7 | 49.6 |
| Summing nodes from vr (mV) | | 10.0 | 2.5 | 12.0 | 12.1 | 22.5 | 15.0 | 8.9 | 19.1 |
| Output from either rail (V) | at least 0.15 | 0.265 | 0.256 | 0.356 | 0.254 | 0.259 | 0.340 | 0.345 | 0.245 |
| Output stage Vds over Vdsat (mV) | at least 50 | 158 | 88 | 188 | 146 | 150 | 173 | 177 | 87 |
| Input-pair tail Vds over Vdsat (mV) | at least 0 | 52 | 178 | 328 | 142 | 106 | 299 | 254 | 60 |
| Current left with cal high (%) | at most 0.05 | 0.0002 | 0.0021 | 0.0027 | 0.0002 | 0.0003 | 0.0024 | 0.0020 | 0.0017 |
| Smallest trim step (%) | at least 0.375 | 0.485 | 0.462 | 0.483 | 0.480 | 0.483 | 0.481 | 0.474 | 0.44 |
| Largest trim step (%) | at most 0.625 | 0.517 | 0.506 | 0.509 | 0.527 | 0.519 | 0.508 | 0.508 | 0.57 |
| Tap against its branch at code 16 (%) | at most 3 | 0.02 | 0.23 | 0.65 | 0.15 | 0.02 | 0.62 | 0.44 | |
| Comparator offset, nominal (mV) | | 0.03 | 0.24 | 0.98 | 0.03 | 0.03 | 0.73 | 0.48 | |
| Comparator offset, 5 samples (mV) | at most 3.5 | | | 2.02 | | | 1.27 | | 1.02 |
| Full-scale settling, schematic (ns) | at most 25 | 15.1 | 22.7 | 20.5 | 16.7 | 17.0 | 22.7 | 20.0 | 21.9 |
| Differential phase margin, schematic (deg) | at least 55 | 73.0 | 80.4 | 68.6 | 78.9 | 79.7 | 73.6 | 76.9 | 75.0 |
| Common-mode phase margin, schematic (deg) | at least 55 | 71.3 | 83.6 | 71.8 | 78.8 | 81.5 | 76.2 | 77.5 | 75.6 |
| Start-up (us) | at most 5 | 1.96 | 2.04 | 2.00 | 1.91 | 1.87 | 2.08 | 2.02 | 2.1 |

The configuration keeps the `oppoint`, `tia_codes` and `tap_ratio` rows at the sf and fs corners, and each other row only at the crossed corner where its figure is worse than at every locked corner. The settling and both phase-margin rows are among them, so they stay open until the amplifier is drawn, like their rows in `signoff/dac.toml`. The comparator's nominal offset at the hot, high-supply corners comes from the testbench's unequal source impedances on its two inputs (20 kOhm against 5 kOhm with 4 pF), because with equal impedances it drops to 0.04 mV. One pass of the sweep took 40 CPU-minutes: `tia_codes` 95 to 111 s a corner, `settle` 64 to 87 s, `startup` 54 to 69 s, `loop` 30 to 45 s, `oppoint` 18 to 31 s, `trim_sweep` 15 to 24 s, `tap_cal` 11 to 13 s, `comparator_offset` 10 to 12 s and `tap_ratio` 4 to 5 s. `signoff run signoff/crossed.toml -j 2` takes 13.4 CPU-minutes (6.8 minutes on 2 cores), most of it five `tia_codes` runs.

## Running it

The sign-off needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the logic for d_cosim and runs the measurement scripts' tests |
| `make layout` | draws the amplifier from the kit's device generators into `build/layout/ota.gds` |
| `signoff run signoff/dac.toml` | the sign-off: every bench at every corner, the mismatch samples and the planted faults |
| `signoff run signoff/ota.toml` | the drawn amplifier: DRC, LVS, extraction, its open-loop gain at every corner and the planted layout fault |
| `signoff run signoff/crossed.toml` | the short benches' rows at the crossed corners |

`bash .ci/run` runs all of them from a clean tree and prints the open items.

## Interface

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA reference current into the chip |
| clk | input | 20 MHz clock; the register moves on the rising edge, the taps on the falling edge |
| rst_n | input | asynchronous reset, released on the clock; calibration starts two clocks after release |
| din | input | 1-bit stream, sampled on the rising edge |
| outp, outn | output | differential output, 0.80 V peak to peak at full scale around vcm (0.50 V), loads up to 2 pF each |
| done | output | calibration finished; the output is valid from the next falling edge |

rst_n must stay low until at least 5 us after the supply and the reference current are valid. The bias lines settle within that time at every corner, and a calibration that starts earlier freezes trim codes taken against a bias that is still moving.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `bias`, `tap`, `ota`, `comparator`, `calpath`, and the levels `tia` and `dac` |
| `rtl/` | `dac_logic.sv`, the shift register and the calibration controller |
| `benches/` | ngspice decks, the whole-circuit harness and the d_cosim wrapper of the logic |
| `scripts/` | measurements that the decks' post scripts run: impulse weights, tap error, notch, full scale, stream error, first valid cycle, settling and start-up |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | the design review and the design failures met on the way |
