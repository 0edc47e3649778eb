# captap

captap is a self-calibrating semi-digital FIR reconstruction DAC for IHP SG13G2 at 1.2 V. It takes the 1-bit stream of a microcontroller's delta-sigma modulator at 20 MHz and turns it into a differential voltage. A six-stage shift register drives six PMOS current taps weighted 16:79:156:156:79:16 (502 units of 0.5 uA), which sum in the virtual grounds of a fully differential transimpedance amplifier. The filtering happens in the current domain, before any analog filter. Because the taps are symmetric and even in number, the response has a zero at fs/2 (10 MHz), and its depth is set only by the mismatch inside the pairs (0,5), (1,4) and (2,3). After reset a successive-approximation loop trims every tap against a reference branch of its nominal weight, so that the notch is deep.

A second-order low-pass stage after the amplifier (`lpf`) removes most of the modulator's shaped noise that the six taps leave below 5 MHz. It has a corner near 400 kHz for audio and a waveform mode near 2 MHz, chosen by the static `wide` pin, and drives the pins `aoutp`/`aoutn`. After calibration the controller's clock is stopped by the kit's clock gate, and only the shift register keeps it.

```
 din --> shift register (6) --d[5:0]--> tap0 tap1 tap2 tap3 tap4 tap5 --sump/sumn--> TIA (ota, Rf, Cf) --> outp/outn
            cal controller --trim[29:0], cal[5:0]-->  |  (cal switch of each tap)
                 ^     +--ref_en[2:0], int_rst--> calpath: Cint, reset, branches 16/79/156 <-- ical
                 +------------ cmp <-- comparator (preamplifier + StrongARM) <-- ical, vr
 iref --> bias (cascoded mirrors) --> vbp vbpc vbn vbnc, amplifier and comparator bias, vr, vcm
 outp/outn --> lpf (MFB low-pass, 400 kHz, or 2 MHz with wide high) --> aoutp/aoutn
```

The datasheet, with the pins, the operating conditions, every figure with its source, the tap errors before and after trim, power, area and plots, is [doc/datasheet.md](doc/datasheet.md).

## Results

Every figure in this section names the run that made it and its view. In the transistor figures the amplifier is its extracted layout (capacitance only, `build/layout/ota.spice`), and the other blocks are schematic netlists with estimated wire loads. The model's figures compare the real-number model with those transistors.

The table below is the sign-off run `signoff run signoff/dac.toml` that `bash .ci/run` makes in a clean clone (its table is `build/signoff/dac/spec/table.md`). "Corners" is the worst over tt, ss_cold, ss_hot and ff_cold, and over 5 fixed-seed mismatch samples at each corner where the row has samples.

| Row | Limit | tt | Corners | View | Status |
|---|---|---|---|---|---|
| Tap weight error after trim (mismatch) | at most 2% | 0.17 to 0.53% | 0.92% | transistors, extracted amplifier | met |
| fs/2 notch depth, from the calibrated weights | at least 32 dB (stretch 40) | 59.5 to 73.3 dB | 53.8 dB | FIR equation on the transistor run's weights | met |
| Calibration done and first valid output | at most 100 cycles | 62.8 | 62.8 | transistors with the logic, extracted amplifier | met |
| Full scale, differential peak to peak | 0.64 to 0.96 V | 0.802 V | 0.722 to 0.889 V | transistors, extracted amplifier | met |
| Stream error, typical | at most 1% of full scale | 0.12% | | transistors, extracted amplifier | met |
| Stream error over corners | at most 2% of full scale | 0.12% | 0.17% | transistors, extracted amplifier | met |
| Supply power after calibration, core and reconstruction stage | at most 2.4 mW | 2.34 mW | | transistors, extracted amplifier, schematic stage | met |
| Start-up from a 1 us supply ramp, with the stage | at most 5 us | 1.50 us | 2.13 us | transistors, extracted amplifier | met |
| Full-scale settling to 1%, the stage on the outputs | at most 25 ns | 12.8 ns | 18.1 ns | extracted amplifier | met |
| Differential loop phase margin, the stage on the outputs | at least 55 deg | 76.6 deg | 71.6 deg | extracted amplifier | met |
| Common-mode loop phase margin, broken at the outputs, the stage on the outputs | at least 55 deg | 77.1 deg | 73.4 deg | extracted amplifier | met |
| Model against transistors, 100 settled instants | at most 2% of full scale | 0.14% | tt only | model and transistors, extracted amplifier | met |
| Controller bench around the model | no failed check | 0 of 35,950 | no corners | RTL and model | met |
| Reset test in Icarus | no unknown output | 0 | no corners | RTL | met |
| Routing violations of the logic | none | 0 | | stock OpenROAD flow | met |
| Setup and hold slack, slow and fast, 5% derate | at least 0 | | 3.21 ns setup (slow), 0.129 ns hold (fast) | routed logic | met |

The project's own rows, in the same run:

| Row | Limit | tt | Corners | Status |
|---|---|---|---|---|
| Summing-node difference over all 64 codes | at most 2 mV | 0.57 mV | 0.99 mV | met |
| Smaller input device's share of the tail | at least 10% | 49.8% | 49.7% | met |
| Output distance from either rail, full-scale codes | at least 0.15 V | 0.29 V | 0.24 V | met |
| Output stage Vds over Vdsat | at least 50 mV | 158 mV | 78 mV | met |
| Input-pair tail Vds over Vdsat | at least 0 mV | 207 mV | 76 mV | met |
| Common-mode overshoot, 20 mV on vcm and 10 uA into both summing nodes, with each output's kick and creep, the stage on the outputs | at most 25% | 10.9% | 11.9% | met |
| Current left in the summing nodes with cal high | at most 0.05% | 0.0001% | 0.0017% | met |
| Smallest and largest trim step | 0.375 to 0.625% | 0.49 to 0.51% | 0.44 to 0.57% | met |
| Comparator offset, 5 samples a corner | at most 3.5 mV | 1.02 mV | 1.02 mV | met |
| Trim codes' distance from 0 and 31 | at least 1 | 15 | 14 | met |
| Code difference inside a pair, no mismatch | at most 1 | 0 | 1 | met |
| Tap error with reset released 5 us after the supply ramp | at most 2% | 0.08% | | met |
| Tap against its branch at code 16, before trim | at most 6% | 0.50 to 0.99% | 1.50% | met |
| Tap latch hold after the rising clock edge | at most 0.2 ns (the flow's constraint) | 0.120 ns | 0.151 ns | met |
| Model's fitted tap weights against the transistors' | at most 0.25% of full scale | 0.018% | tt only | met |
| Model's full scale at code 16 from its block runs | 0.64 to 0.96 V | 0.805 V | tt only | met |
| Controller bench and reset test on the routed netlist | no failed check, no unknown output | 0, 0 | | met |
| Hold path into the tap latches, slack and required time | at least 0, at least 0.5 ns | | 0.238 ns, 0.55 ns (fast) | met |
| Dynamic range in 20 Hz to 20 kHz (`.noise` estimate) | at least 100 dB | 75.4 dB | 73.7 dB | open |
| SNR at full scale in 20 Hz to 20 kHz (`.noise` estimate) | at least 94 dB | 74.6 dB | 73.1 dB | open |
| Logic power after calibration, controller's clock stopped | at most 45 uW | 19.8 uW | | met |
| Core, stage and logic together (goal `total_power_mw`) | at most 2.4 mW | 2.36 mW | | met |
| Stage gain at 1 kHz | within 0.1 dB | -0.014 dB | -0.016 dB | met |
| Stage droop to 20 kHz, audio / waveform mode | at most 0.05 dB | 0.005 / 0.002 dB | 0.009 / 0.006 dB | met |
| Stage attenuation at 2.5 MHz / 5 MHz, audio mode | at least 25 / 40 dB | 33.0 / 43.8 dB | 29.1 / 40.5 dB | met |
| Stage corner, waveform mode | 1.6 to 2.5 MHz | 1.99 MHz | 1.62 to 2.45 MHz | met |
| Stage phase margins, differential / common mode, worst of both modes and both ends of the pin load | at least 55 deg | 71.1 / 66.6 deg | 62.2 / 58.1 deg | met |
| Stage ringing 1 us after a 20 uA, 1 ns kick at the pins against its early swing, both modes, both ends of the pin load | at most 0.1 | 0.00024 | 0.00046 | met |
| Stage THD at 1 kHz, full scale, worse mode | at most -90 dB | -112.5 dB | -100.5 dB | met |
| Stage settling after a mode change | at most 5 us | 0.52 us | 0.94 us | met |
| Stream at the pins against the ideal FIR through the fitted stage | at most 1% of full scale | 0.55% | tt only | met |
| Dynamic range at the pins, `tia` and stage at mid-scale (`.noise` estimate) | at least 96 dB | 75.1 dB | tt only | open |
| Dynamic range of the stage's own noise (`.noise` estimate) | at least 96 dB | 86.7 dB | tt only | open |

The noise rows are goals of the project, open in `signoff/pending`. The stage's rows are from its schematic. They are estimates from `.noise` on `tia` with the six taps at static codes, because ngspice has no periodic noise analysis and its devices are silent in transient. Flicker noise of the amplifier's top sources, CMFB sinks and input pair sets the mid-scale figure (47.8 uV rms in the band at tt), and the bias reference and the tap replica add to it at the full-scale codes (52.5 uV). The datasheet lists every contributor.

The common-mode margin is read with the loop broken at the outputs, where Rf, Cf and the CM sense all hang, because a break at the CMFB amplifier's input left a second, positive path through Rf and the input pair's tail closed, and that reading was not a Bode margin. `scripts/loop_post.py` computes Tian's return ratio from the probes' voltages and currents and refuses a loop that is positive at low frequency or whose 1 + T circles the origin. A margin read from the crossing assumes that the opened circuit is stable, so the post also compares the phase below a decade under crossover with the minimum phase that Bode's gain-phase relation gives for the measured magnitude, and refuses a loop that misses it by more than 10 degrees (a right-half-plane pole, which no winding count sees). The extracted loops stay within 0.8 degrees of it at every corner.

At ff_cold, where one mismatch draw used to stop the simulator, other draws run through too. Before the stage, `signoff sim signoff/dac.toml calibrate --seed 7 --corner ff_cold` ran all five draws (tap error 0.18 to 1.08%, notch 51.8 to 93.9 dB), and seeds 8, 9 and 10 with two draws each (`--samples 2`) gave tap errors of 0.60 to 1.30% and notches of 55.2 to 76.2 dB. Seed 13 had stopped its fourth draw 4.45 us into calibration then (Design failures, "Common-mode loop and whole-circuit run time"). With the stage, `--seed 13` runs all five draws (tap error 0.26 to 0.99%, notch 52.7 to 87.0 dB, 2,654 CPU-s for the six runs), and seeds 14 and 15 with two draws each give tap errors of 0.25 to 1.13% and notches of 51.0 to 72.3 dB. These runs hold the extracted amplifier and the other blocks' schematics.

## The reconstruction stage

`circuits/lpf.sp` is a fully differential multiple-feedback low-pass of second order. Each side has an input resistor R from the amplifier's output to a node X, a resistor r from X to its amplifier's virtual ground, a resistor R from X back to the output and C2 from the output to the virtual ground. C1 sits between the two X nodes. With R = 12 r and C1 eight times C2 (single-ended), Q is 0.71 and the gain is exactly 1 whatever the sheet, because every ratio is one of matched rppd units or cap_cmim units. R is 14.4 kOhm and the capacitors add up to about 200 pF. The stage is non-inverting (aoutp - aoutn follows outp - outn).

A large C1 shunts X hard, so little of the input reaches the output past the amplifier at 5 MHz, where the amplifier's loop gain is low. With C1 only four times C2 that path took 2 to 6 dB off the 40 dB at 5 MHz. The larger ratio raises R, though, and the resistors then give about 4.4 uV of the stage's noise.

The waveform mode (`wide` high) switches out most of C1 and C2, at plates that sit at the virtual grounds or at X, which carry only a few mV in the band. The switches are 1.2 mm NMOS devices (at most 20 Ohm at ss_cold), and a switched-out capacitor's plate is held at vcm by a weak device, so a mode change only moves the outputs briefly. `wide` is a static pin, set before reset release. The outputs settle within 1 mV in at most 0.94 us after a change (`lpf_mode`, ss_hot), inside the 5 us that rst_n is held after the supply.

The amplifier has a telescopic first stage with a PMOS pair in weak inversion (320 um2 a side), because the virtual grounds sit at vcm (0.45 V at 1.08 V), where the pair's tail keeps only about 50 mV over its saturation voltage at ss_cold. The NMOS cascodes are regulated, because the kit's NMOS keeps gm/gds near 20 at low Vds whatever its length. The output stage is push-pull across the two sides. Each NMOS driver takes its gate from its own side, and each PMOS driver mirrors a copy of the other side's NMOS driver, so an output can source or sink about 70 uA while a driver unit rests near 8 uA. The common-mode feedback acts through a cascoded sink on the pair's tail, where its devices' noise is common-mode, and through part of the output sources. A start-up path from the tail to the pair's drains removes a second stable state with both outputs at vdd, which the first cut had at ss_cold. The stage draws 271 uA at tt (221 to 325 uA over the corners, from an operating point of the stage alone).

The compensation capacitors feed back into the cascodes' sources, so those nodes must stay resistive well above the loop's crossover. Each cascode's booster therefore runs on about 26 uA. With a fraction of that the sources looked inductive up to tens of MHz, and the stage oscillated between 20 and 90 MHz with a light pin load. A capacitor between the first stage's outputs keeps the loop through the compensation capacitors below the cascodes' pole when the pins carry little capacitance, and 500 Ohm with 1.9 pF from each output to ground keeps the common-mode loop from coming back above 0 dB at 140 to 200 MHz. The stage is stable in closed loop over the whole pin load of the datasheet, from nothing on the pins to 10 kOhm differential with 20 pF a pin. `lpf_ring` kicks the pins with 20 uA for 1 ns at both ends of that range, in both modes, with steps of at most 0.05 ns, and `lpf_loop` reads both return ratios at both ends on 1000 points a decade, taking the margin at every 0 dB crossing.

Figures of the stage, from `signoff sim signoff/dac.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` on its schematic, the decks of the sign-off run, with its load of 10 kOhm differential and 20 pF a pin and its inputs through 20 Ohm (the margins and the ringing also with 1 pF a pin and no resistor):

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain at 1 kHz | within 0.1 dB | -0.014 dB | -0.013 dB | -0.014 dB | -0.016 dB |
| Droop to 20 kHz, audio / waveform mode | at most 0.05 dB | 0.005 / 0.002 dB | 0.006 / 0.003 dB | 0.009 / 0.006 dB | 0.003 / 0.001 dB |
| Attenuation at 2.5 MHz | at least 25 dB | 33.0 dB | 35.8 dB | 36.6 dB | 29.1 dB |
| Attenuation at 5 MHz | at least 40 dB | 43.8 dB | 46.5 dB | 46.6 dB | 40.5 dB |
| Corner, waveform mode | 1.6 to 2.5 MHz | 1.99 MHz | 1.63 MHz | 1.62 MHz | 2.45 MHz |
| Differential / common-mode phase margin, worst mode and pin load | at least 55 deg | 71.1 / 66.6 deg | 68.5 / 66.6 deg | 78.2 / 58.1 deg | 62.2 / 71.4 deg |
| Ringing 1 us after a kick at the pins, worst mode and pin load | at most 0.1 | 0.00024 | 0.00021 | 0.00046 | 0.00008 |
| THD at 1 kHz and full scale, worse mode | at most -90 dB | -112.5 dB | -110.2 dB | -100.5 dB | -119.6 dB |
| Settling after a mode change | at most 5 us | 0.52 us | 0.58 us | 0.94 us | 0.41 us |

The corner spreads with the kit's RC product, from 322 kHz at ss_hot to 499 kHz at ff_cold in the audio mode. The waveform mode's corner therefore sits close to both ends of its window. The stage's own noise is 13.1 uV in the band at tt (`lpf_noise`), 86.7 dB of dynamic range against the 96 dB goal, from the input pair (7.6 uV a device), the loads (4.0 uV) and the resistors (about 4.4 uV in all). At the pins the transimpedance amplifier's 47.8 uV still dominates, so the dynamic range there is 75.1 dB. Both rows are open in `signoff/pending`.

The whole circuit runs through the stage in every transient bench: `dac_audio` holds `dac` and `lpf`, and the harness loads the pins. `loop`, `settle`, `oppoint` and `cm_step` hold the stage on the amplifier's outputs too (`benches/stage_load.inc`). At the pins, the `stream` bench compares the stage's outputs over the stream with the ideal FIR passed through a second-order response fitted on the same run's amplifier output and pins.

## The drawn amplifier

`layout/ota.tcl` draws the amplifier with its common-mode feedback from the kit's generators in about 0.024 mm2 (23,651 um2, 163 x 145 um). The input pair is common-centroid in two rows (ABBA over BAAB) with a dummy at each row end, the two halves are mirror images, and the input common-mode sinks are interdigitated. Each 100 kOhm sense resistor is five straight segments in series. `signoff run signoff/ota.toml` passes DRC in the kit's KLayout deck and LVS, and holds one row on the amplifier alone, its open-loop DC gain in `tia` with the taps, the bias and 2 pF: at least 46 dB, which keeps the summing nodes within 2 mV at a 0.4 V differential output. The extracted gain is 56.4 dB at tt and 51.9 dB at ss_hot, the lowest corner (the same CI run). Extraction adds about 1.7 pF of wiring capacitance, most of it the input sinks' gate tracks on vbn.

The sense resistors' and lead capacitors' outer ends are ports of the cell (senp, senn), joined to the outputs in `tia` together with Rf and Cf, so that the loop bench opens the common-mode loop at the outputs. The output loads have their own bias line (vbload), because through their gate-drain capacitance the outputs would otherwise reach the folding sinks on vbout.

Magic extracts every drawn finger as a device of its own, 383 of them where the schematic has 28 instances with m. On that netlist one `calibrate` at tt took 8.95 CPU-minutes, 1.6 times the 5.60 of the schematic, before the amplifier was resized. The layout script therefore extracts the cell itself, and `layout/merge_fingers.py` joins equal fingers in parallel into one device with m (30 MOS), keeping every capacitor and the sum of the junction areas. It also sorts the netlist, because Magic's order changes from one extraction to the next and the simulator's results move with it. The cell's `extracted` key names that netlist, and the sign-off holds it to LVS against the schematic. The loop margins on the two netlists agreed within 0.1 degree at tt. With the merged netlist, one `calibrate` at tt takes 4.71 CPU-minutes against 4.66 on the schematic (`signoff sim signoff/dac.toml calibrate --corner tt --samples 0`, with and without `--schematic`).

Before drawing, a copy of the schematic with estimated wiring (15 to 45 fF on the folding nodes, the output-stage gates, the Miller nodes, the tail, the outputs and the CMFB nodes) settled in 21.5 ns at ss_cold and 20.4 ns at ss_hot (`settle` and `loop` at the four corners, on that copy). The Miller capacitors went from 1.9 to 1.5 pF, the output loads from 280 to 350 uA with drivers a quarter wider, and the nulling resistors from 1.1 to 1.2 kOhm. This raised the amplifier's current at tt from 1.14 to 1.29 mA.

## Crossed corners

The locked corners move the devices, the passives and the supply together. `signoff/crossed.toml` holds seven more corners where they pull against each other, with the same cells and simulator settings.

| Corner | Process | Supply | Temperature | Passives | What it stresses |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs | slow devices against fast passives |
| ff_hot_wcs | ff | 1.08 V | 105 C | wcs | fast devices against slow passives |
| ff_hot | ff | 1.32 V | 105 C | bcs | most current and leakage |
| sf_cold, sf_hot | sf | 1.08 V, 1.32 V | -40 C, 105 C | typical | slow NMOS sinks and branches against fast PMOS taps |
| fs_cold, fs_hot | fs | 1.08 V, 1.32 V | -40 C, 105 C | typical | the reverse |

Every short bench ran once at every crossed corner on this design (`signoff sim signoff/crossed.toml` with all nine benches, `--corner` with the seven corners and `--samples 0`, 30 CPU-minutes). Every figure meets its row. One case failed on the way. With the resized amplifier, the summing nodes split by 2.15 mV at ff_hot_wcs, because the PMOS cascodes of the folded cascode had only 0.10 V across them there and the DC gain fell to 46 dB. The top sources had 85 mV of margin that the cascodes lacked, so the device of the cascode bias that stands for the top sources is now 1.5 um wide instead of 1 um, and the split is 1.48 mV. The worst crossed corner of each figure, from the rows of the last CI run where `signoff/crossed.toml` holds them (settling, both margins, the cal isolation, the tap's systematic error, the comparator's offset, the summing-node split and the tail margin) and from that all-bench run for the others, which came before the benches were loaded with their next stage:

| Figure | Limit | Worst crossed corner | Worst locked corner |
|---|---|---|---|
| Summing-node difference | at most 2 mV | 1.48 mV, ff_hot_wcs | 0.99 mV, ss_hot |
| Smaller input device's share | at least 10% | 49.5%, ff_hot_wcs | 49.7%, ss_hot |
| Output from either rail | at least 0.15 V | 0.250 V, sf_cold | 0.241 V, ss_cold |
| Output stage Vds over Vdsat | at least 50 mV | 141.5 mV, sf_cold (82.6 mV, ff_hot_wcs, before the stage loaded the outputs) | 78.2 mV, ss_hot |
| Input-pair tail Vds over Vdsat | at least 0 mV | 72.0 mV, ss_cold_bcs | 76.2 mV, ss_hot |
| Tap against its branch at code 16 | at most 3% | 0.60%, ff_hot | |
| Current left with cal high | at most 0.05% | 0.0026%, ff_hot | 0.0017%, ss_hot |
| Trim steps | 0.375 to 0.625% | 0.462 to 0.527% | 0.442 to 0.569% |
| Comparator offset, 5 samples | at most 3.5 mV | 2.02 mV, ff_hot | 1.02 mV, ss_hot |
| Full-scale settling, extracted amplifier | at most 25 ns | 18.2 ns, ff_hot_wcs | 18.1 ns, ss_cold |
| Differential phase margin, extracted amplifier | at least 55 deg | 67.6 deg, ff_hot | 71.6 deg, ff_cold |
| Common-mode phase margin at the outputs, extracted amplifier | at least 55 deg | 69.8 deg, ss_cold_bcs | 73.4 deg, ff_cold |
| Start-up, with the stage | at most 5 us | 1.93 us, ss_cold_bcs | 2.13 us, ss_cold |

The configuration keeps the `oppoint`, `tia_codes` and `tap_ratio` rows at the sf and fs corners, and each other row at its worst crossed corner, with the comparator's offset over 5 samples at ff_hot. With the stage on the amplifier's outputs it took 1,565 CPU-seconds (about 26 CPU-minutes) in the CI run. The start-up figures with the stage come from `signoff sim signoff/crossed.toml startup --corner C` at each of the seven corners (1.46 to 1.83 us), because the configuration holds no start-up row. The comparator's nominal offset at the hot, high-supply corners comes from the testbench's unequal source impedances on its two inputs (20 kOhm against 5 kOhm with 4 pF). With equal impedances it drops to 0.04 mV.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| `calibrate` | whole circuit with the logic in d_cosim: reset, calibration, an impulse | tap error, notch, first valid cycle, trim codes, vr swing |
| `calibrate_ramp` | `calibrate` after a 1 us supply ramp, reset released 5 us later | tap error |
| `stream` | whole circuit with the reconstruction stage and the pins' load: calibration, a full-scale step, a 40-bit stream, then 0.65 us for the stage's response | full scale, stream error, power, and the stream's error at the pins against the ideal FIR through the stage fitted in the same run (with its corner and Q) |
| `loop` | `tia` with six idle taps, bias, 2 pF, the stage on its outputs and the wire loads of `dac`, opened at fbp/fbn, where Rf, Cf and the CM sense all hang, and driven in anti-phase and in phase | differential and common-mode return ratios by Tian's method, phase margins, crossover, DC loop gains |
| `settle` | `tia` with six taps switched together, a buffer a tap, bias, 2 pF, the stage on its outputs and the wire loads of `dac` | full-scale settling to 1% |
| `cm_step` | `tia` at mid-scale with the stage on its outputs: 20 mV on vcm in series with its source, then 10 uA into both summing nodes | common-mode overshoot |
| `startup` | analog core with the stage (`dac_audio`), the supply (through 1 Ohm) and the reference ramped from zero | time until every bias line and both output common modes are within 1%, with each final level judged against its window |
| `tia_codes` | `tia` with six taps over all 64 codes | summing-node split, input pair's share |
| `oppoint` | `tia` at both full-scale codes, the stage on its outputs | output headroom, saturation margins |
| `tap_cal` | taps of 16, 79 and 156 units with cal high, into `tia` and `calpath` | current left in the summing nodes |
| `trim_sweep` | taps of 16, 79 and 156 units into `tia`, codes 0 to 31 | smallest and largest trim step |
| `tap_ratio` | each tap at code 16 against its reference branch in `calpath`, the tap row in `tia` | systematic ratio error |
| `comparator_offset` | comparator with a slow input ramp | offset and the current on ical it stands for |
| `ota_gain` | `tia` with six taps, bias and 2 pF (`signoff/ota.toml`) | open-loop DC gain at three codes |
| `untrimmed` | six taps at code 16 into `tia`, each against its reference branch in `calpath` | tap error and notch before trim, distance from the branch |
| `tap_hold` | one tap into `tia` with the bias and the clock and data buffers, data moved after the rising edge | the latch's hold requirement |
| `model` | block runs for the model's parameters (the amplifier's loaded by the stage, and an AC run of the stage alone in both modes), then a calibrated 100-cycle stream on the whole circuit and on the model | model error at the settled instants and over the waveform, fitted tap weights of both, both notches, the stage's corner, Q and gain in each mode, CPU time |
| `model_blocks` | the model's taps and `tia` block runs alone, then the model at trim code 16 | the model's full scale |
| `noise` | `.noise` on `tia` with six static taps at 101010, 000000 and 111111, the bias, 2 pF and the wire loads of `dac` | noise in 20 Hz to 20 kHz at each code, dynamic range with the bias lines weighted for an idle stream, full-scale SNR, contributors by group; refuses outputs off vcm and Rf below its thermal floor, so a dead amplifier can't read as quiet |
| `lpf_response` | the stage alone with the bias and its load, inputs through 20 Ohm, both modes | gain, droop, attenuation at 2.5 and 5 MHz, corners and Q |
| `lpf_loop` | the stage opened at fbp/fbn, both modes, at both ends of the pin load, 1000 points a decade | differential and common-mode phase margins over every 0 dB crossing, crossovers, loop gain at 1 kHz |
| `lpf_noise` | `.noise` of `tia` and the stage at 101010, at the pins | noise in 20 Hz to 20 kHz, the stage's own part and devices, dynamic range |
| `lpf_thd` | the stage alone, a 1 kHz full-scale sine, both modes | THD from harmonics 2 to 9 |
| `lpf_mode` | the stage alone at a DC input while `wide` changes | step at a mode change, settling to 1 mV |
| `lpf_ring` | the stage alone in closed loop at one end of the pin load and one mode a run, left at its operating point for 0.2 us, then 20 uA for 1 ns into the pins, steps of at most 0.05 ns | swing at rest, the kick's early swing and what is left 1 us later |
| `logic` | the controller's self-checking bench around the model, each final code against the exact search, and the reset test, in Icarus | failed checks, unknown outputs |
| `flow` | the stock OpenROAD flow on `dac_logic`, its timing at the slow and fast corners, the bench and the reset test on the routed netlist | routing violations, setup and hold slack, the hold path into d and cal, gate-level failures and unknown outputs, logic power after calibration with the controller's clock stopped, the registers still clocked then, and area |

Each post script refuses a record that it can't judge rather than print a figure from it. Among these checks, `calibrate` refuses a calibration whose comparator gave the same decision on all 30 trials, because a stuck comparator still leaves a good notch from mid-range codes. `stream` refuses an output that still moves by more than 0.1% of full scale in the 5 ns before its sampling instants, so a sampling instant half a clock early can't pass. `cm_step` judges each output's kick and creep as well as the summing nodes, where Rf's drop hides them.

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner.

## CI

`bash .ci/run` in a clean clone with an empty HOME took 19.9 minutes on 8 cores (1195 s), with SIGNOFF PASS on the crossed corners and the drawn amplifier and SIGNOFF OPEN on `signoff/dac.toml`, whose only failed rows are the four noise goals listed in `signoff/pending` (51 of 55 rows met, six of six planted faults caught). CI prints each sign-off's wall and CPU time (user and system together):

| Configuration | Wall | CPU |
|---|---|---|
| `signoff/dac.toml`, rows and six planted faults | 1013 s | 6,207 CPU-s |
| `signoff/crossed.toml` | 89 s | 513 CPU-s |
| `signoff/ota.toml` | 14 s | 45 CPU-s |

The whole run used 6,846 CPU-s, so a machine of two cores needs about an hour. On the same machine `signoff run signoff/dac.toml` of the tree before the stage's closed-loop bench took 873 s and 5,602 CPU-s. The 605 CPU-s between them are `lpf_ring` (about 245 CPU-s over the four corners), the finer `lpf_loop` (about 25 CPU-s more) and the planted weak-booster fault, whose oscillating runs take most of the rest.

Before the reconstruction stage, `signoff/dac.toml` took 1726 s and 11,600 CPU-seconds, on the machine of that time. The stage sits in every whole-circuit run and in the amplifier benches, because it is the amplifier's real load, and that is most of the increase: each `calibrate` took about 400 s of wall time against 280 to 340 s before, each `stream` about 610 s. The stage's own benches take about 200 s in all over the four corners. The tree before this change took 22,925 CPU-s for `signoff/dac.toml` in its own CI run and 5,602 CPU-s on the machine of the run above, so CPU times are compared here only within one machine. At the earlier rate two cores would need about three hours, beyond CI's two, and at today's about one.

The whole-circuit runs keep ngspice's trtol at 7 (`set xtrtol=7` in the configuration's start-up lines), where the logic's XSPICE bridges would drop it to 1 for the whole circuit. That takes 30% off each `calibrate`, `stream` and `model` run, and the settled outputs of `calibrate` moved by less than 1 uV. The model's planted fault reruns the short `model_blocks` bench instead of the whole `model` bench.

## Running it

The sign-off needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog, Yosys with read_slang, Magic, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`. The plots need matplotlib. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | elaborates the logic as the flow's front end does (`make lint`), builds it for d_cosim and runs the scripts' tests |
| `make layout` | draws the amplifier into `build/layout/ota.gds` and extracts it into `build/layout/ota.spice` |
| `make sim BENCH=... CORNER=...` | one bench at one corner |
| `make logic-bench`, `make reset-test` | the controller's bench around the model and the reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic into `build/flow` |
| `make model-spectrum` | a long delta-sigma record on the model and its spectrum at the amplifier and at the pins (`doc/img/model_spectrum.png`) |
| `make plots` | the datasheet's plots from the last sign-off run (`RUN=` another run's `spec` folder) |
| `make area` | the blocks' areas from their device area |
| `signoff run signoff/dac.toml` | the sign-off: every bench at every corner, the mismatch samples and the five planted faults (the vr capacitor, the logic's calibration order, the bias replica that the model's full scale must see, the controller's clock gate left open, and the stage's C2 parts swapped on one side) |
| `signoff run signoff/ota.toml` | the drawn amplifier: DRC, LVS, extraction, its gain at every corner and the planted layout fault |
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
| outp, outn | output | the amplifier's differential output, 0.80 V peak to peak at full scale around vcm (0.50 V), loaded by the stage and up to 2 pF each |
| wide | input | static; low for the audio mode (corner near 400 kHz), high for the waveform mode (near 2 MHz); set before reset release |
| aoutp, aoutn | output | the stage's differential output, unity gain, around vcm; loads of at least 10 kOhm differential and at most 20 pF each |
| done | output | calibration finished; the output is valid from the next falling edge |

rst_n must stay low until at least 5 us after the supply and the reference current are valid. The bias lines settle within that time at every corner, and a calibration that starts earlier freezes trim codes taken against a bias that is still moving.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `bias`, `tap`, `ota`, `comparator`, `calpath`, `lpf`, the levels `tia`, `dac` and `dac_audio`, and `wires`, the wire loads between the blocks |
| `layout/` | the amplifier's Magic script, the EXTBlock step for its GDS and the finger merge of its extraction |
| `rtl/` | `dac_logic.sv`, the shift register and the calibration controller, whose clock the kit's clock gate (sg13g2_lgcp_1) stops after calibration |
| `model/` | `dac_model.sv`, the real-number model of the analog core, and the tt parameters that the model bench wrote |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| `benches/` | ngspice decks, the whole-circuit harness, shared includes and the d_cosim wrapper of the logic |
| `scripts/` | the post scripts that make every bench's figures from the data its deck writes, with the shared readers of that data |
| `tests/` | pytest tests of the measurements, the model, the logic benches, the flow's report reading and the finger merge, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the three configurations and the list of open items |
| `doc/` | the datasheet and its plots, the design review and the design failures met on the way |
