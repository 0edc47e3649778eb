# captap datasheet

captap is a self-calibrating semi-digital FIR reconstruction DAC for IHP SG13G2 at 1.2 V. It turns the 1-bit stream of a microcontroller's delta-sigma modulator at 20 MHz into a differential voltage of 0.8 V peak to peak. A six-stage shift register drives six PMOS current taps weighted 16:79:156:156:79:16 (502 units of 0.5 uA), which sum in the virtual grounds of a fully differential transimpedance amplifier. The taps form a six-tap FIR filter in the current domain, so most of the modulator's out-of-band noise is removed before any analog filter. Because the taps are symmetric and even in number, the response has a zero at fs/2 (10 MHz), and its depth depends only on the matching inside the pairs (0,5), (1,4) and (2,3). After reset a successive-approximation controller trims every tap against a reference branch of its nominal weight. Both taps of a pair meet the same branch and the same comparator, so the branch's error and the comparator's offset fall on both and leave the notch alone.

A second-order low-pass stage after the amplifier takes out most of the shaped noise that the taps leave below 5 MHz and drives the pins. Its corner is near 400 kHz in the audio mode and near 2 MHz in the waveform mode, chosen by the static `wide` pin.

## Block diagram

```
 din --> shift register (6) --d[5:0]--> tap0 tap1 tap2 tap3 tap4 tap5 --sump/sumn--> TIA (ota, Rf, Cf) --> outp/outn
            cal controller --trim[29:0], cal[5:0]-->  |  (cal switch of each tap)
                 ^     +--ref_en[2:0], int_rst--> calpath: Cint, reset, branches 16/79/156 <-- ical
                 +------------ cmp <-- comparator (preamplifier + StrongARM) <-- ical, vr
 iref --> bias (cascoded mirrors) --> vbp vbpc vbn vbnc, amplifier and comparator bias, vr, vcm
 outp/outn --> lpf (MFB low-pass, 400 kHz, or 2 MHz with wide high) --> aoutp/aoutn
```

The logic (`dac_logic`) holds the shift register and the calibration controller, whose clock the kit's clock gate stops after calibration. The analog core (`dac`) holds the bias, the six taps, the amplifier with its feedback (`tia`), the integrating calibration path and the comparator. `dac_audio` adds the reconstruction stage (`lpf`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA reference current |
| clk | input | 20 MHz clock; the register moves on the rising edge, the taps on the falling edge |
| rst_n | input | asynchronous reset, released on the clock |
| din | input | 1-bit stream, sampled on the rising edge |
| outp, outn | output | the amplifier's differential output around vcm (0.50 V), loaded by the stage and up to 2 pF each |
| wide | input | static; low for the audio mode, high for the waveform mode; set before reset release |
| aoutp, aoutn | output | the stage's differential output around vcm, unity gain |
| done | output | calibration finished; the output is valid from the next falling edge |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock | | 20 | | MHz |
| Reference current | | 10 | | uA |
| Load on each amplifier output, besides the stage | | | 2 | pF |
| Load on the pins aoutp, aoutn | 10 (differential) | | 20 (each) | kOhm, pF |
| Reset held after supply and reference are valid | 5 | | | us |

## Operation

While rst_n is low the logic holds every trim code at 16, the reference branches parked and the integrator in reset. Two clocks after release the controller trims the taps in the order 0, 5, 1, 4, 2, 3. Each of the five trim bits takes two clocks: in the first the trial bit is set and the integrator is held at vr, in the second the tap's current and its reference branch meet on Cint for half a period and the comparator is strobed on the falling edge. A tap that outran its branch loses the trial bit. Six taps take 60 clocks, then done rises, the reference branches and the comparator turn off, and the output follows din from the next falling edge. The trim law is I(code) = Inom (0.92 + 0.005 code) for codes 0 to 31.

In operation every tap steers its current to `sump` for a one and to `sumn` for a zero, so the two summing nodes always share 502 units. The output is 2 Rf times the difference, 0.80 V peak to peak at tt, and the common mode of the inputs stays constant whatever the data.

The reconstruction stage follows the amplifier with unity gain. In the audio mode (`wide` low) it is a Butterworth-like low-pass near 400 kHz, which takes at least 25 dB off at 2.5 MHz and 40 dB at 5 MHz on top of the FIR. In the waveform mode (`wide` high) most of its capacitors are switched out and the corner moves to about 2 MHz, for waveforms that need the bandwidth and can live with more of the modulator's noise. `wide` is meant to be set before reset release. The outputs settle within 1 mV in at most 0.94 us after it changes.

## Results

Every figure names its view and the run that made it. "Extracted amplifier" means the amplifier as drawn and extracted (capacitance only) with the other blocks as schematic netlists with estimated wire loads. "Model" means the real-number SystemVerilog model. The sign-off run is `signoff run signoff/dac.toml`, made by `bash .ci/run` in a clean clone; its tables are `build/signoff/dac/spec/table.md` and `values.csv`. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), with 5 fixed-seed mismatch samples at each corner where a row has samples.

| Figure | Limit | tt | Worst over corners | Source | Bench |
|---|---|---|---|---|---|
| Tap weight error after trim, 5 samples a corner | at most 2% | 0.17 to 0.53% | 0.92% (ss_cold) | transistors, extracted amplifier | `calibrate` |
| fs/2 notch depth, 5 samples a corner | at least 32 dB (stretch 40) | 59.5 to 73.3 dB | 53.8 dB (ss_cold) | FIR equation on the transistors' weights | `calibrate` |
| Calibration done and first valid output | at most 100 cycles | 62.8 | 62.8 | transistors with the logic, extracted amplifier | `calibrate` |
| Full scale, differential peak to peak | 0.64 to 0.96 V | 0.802 V | 0.722 to 0.889 V | transistors, extracted amplifier | `stream` |
| Stream error against the ideal FIR, settled | at most 1% (tt), 2% | 0.12% | 0.17% (ss_cold) | transistors, extracted amplifier | `stream` |
| Supply power of the core and the stage after calibration | at most 2.4 mW | 2.34 mW | | transistors, extracted amplifier, schematic stage | `stream` |
| Core, stage and logic together | at most 2.4 mW | 2.36 mW | | `stream` and the flow's power report | goal `total_power_mw` |
| Stream at the pins against the ideal FIR through the fitted stage | at most 1% | 0.55% | | transistors, schematic stage | `stream` |
| Full-scale settling to 1%, the stage on the outputs | at most 25 ns | 12.8 ns | 18.1 ns (ss_cold) | extracted amplifier | `settle` |
| Differential loop phase margin, the stage on the outputs | at least 55 deg | 76.6 deg | 71.6 deg (ff_cold) | extracted amplifier | `loop` |
| Common-mode loop phase margin, broken at the outputs, the stage on the outputs | at least 55 deg | 77.1 deg | 73.4 deg (ff_cold) | extracted amplifier | `loop` |
| Start-up from a 1 us supply ramp, stage included | at most 5 us | 1.50 us | 2.13 us (ss_cold) | transistors, extracted amplifier, schematic stage | `startup` |
| Common-mode overshoot, 20 mV on vcm and 10 uA into the summing nodes, with each output's kick and creep | at most 25% | 10.9% | 11.9% (ss_hot) | extracted amplifier | `cm_step` |
| Start-up from a 1 us supply ramp | at most 5 us | 1.28 us | 1.49 us (ss_hot) | transistors, extracted amplifier | `startup` |
| Noise in 20 Hz to 20 kHz, dynamic range | at least 100 dB (goal, open) | 75.4 dB | 73.7 dB (ss_hot) | `.noise` at static codes, extracted amplifier | `noise` |
| Noise in 20 Hz to 20 kHz, SNR at full scale | at least 94 dB (goal, open) | 74.6 dB | 73.1 dB (ss_hot) | `.noise` at static codes, extracted amplifier | `noise` |
| Model against transistors, settled, 100 cycles | at most 2% of full scale | 0.14% | tt only | model and transistors, extracted amplifier | `model` |
| Model's fitted tap weights against the transistors' | at most 0.25% of full scale | 0.018% | tt only | model and transistors, extracted amplifier | `model` |
| Model against transistors, whole waveform | | 1.34% | tt only | model and transistors, extracted amplifier | `model` |
| Model's full scale at code 16 from its block runs | 0.64 to 0.96 V | 0.805 V | tt only | model on the block runs | `model_blocks` |
| Controller bench around the model, failed checks | 0 | 0 of 35,900 | no corners | RTL and model | `logic` |
| Unknown outputs in the reset test | 0 | 0 | no corners | RTL | `logic` |
| Controller bench and reset test on the routed netlist | 0 | 0 and 0 | no corners | routed netlist, no delays | `flow` |
| Routing violations of the logic | 0 | 0 | | routed layout | `flow` |
| Setup slack, 5% derate | at least 0 | | 3.56 ns (slow) | routed layout | `flow` |
| Hold slack, 5% derate | at least 0 | | 0.092 ns (fast) | routed layout | `flow` |
| Hold path into the tap latches: slack and required time | at least 0 and 0.5 ns | | 0.092 ns and 0.55 ns (fast) | routed layout | `flow` |
| Tap latch hold requirement | at most 0.2 ns (the flow's constraint) | 0.120 ns | 0.151 ns (ss_hot) | schematic, tap into `tia` | `tap_hold` |
| Tap against its branch at code 16, 5 samples a corner | at most 6% | 0.50 to 0.99% | 1.50% (ss_cold) | schematic, taps into `tia` and `calpath` | `untrimmed` |
| Comparator offset, 5 samples a corner | at most 3.5 mV | 1.02 mV | 1.02 mV | schematic | `comparator_offset` |

The model's row compares the model with the transistors at the 100 settled instants of the stream, 1 ns before each falling edge, after the same calibration. The model takes its tap currents at the codes that calibration left (15 on every tap at tt), its transimpedance, step response and offset from block runs at the same corner. Over the whole waveform it differs by up to 1.30% of full scale shortly after an edge, where the transistors' switching glitch is not in the model. The fitted weights compare the six tap weights and an offset fitted by least squares to the same 100 instants on each side, which sees a wrong tap that the settled error alone would pass (an open tap 0 gives 1.75% there and 3.29% on the fitted weights). The model and the Python measurement give the same notch from the model's weights (120 dB at tt without mismatch, the measurement's floor of one part in a million, and 63.5 dB both at ss_hot in `signoff sim signoff/dac.toml model --corner ss_hot`). The bench reports its own CPU time, 1008 CPU-seconds at tt in the CI run (its block decks now drive the real amplifier and calibration path).

The design review rows (summing-node split, headroom, saturation margins, cal isolation, trim steps, trim range use, pair agreement and the tap error after a supply ramp) are in the README with their figures.

## Tap errors before and after trim

Before trim each tap sits at code 16. The `untrimmed` bench holds the six taps and the three reference branches with the bias and reads their currents, and the `calibrate` bench reads the weights from the whole circuit's impulse response after calibration. Both take the gain out, so a tap's error is its share of the sum against its share of 502 units. The ranges are over the 5 mismatch samples at each corner, from the same sign-off run.

| Corner | Weight error, code 16 | Tap against its branch, code 16 | Notch, code 16 | Weight error, trimmed | Notch, trimmed |
|---|---|---|---|---|---|
| tt | 0.28 to 0.61% | 0.50 to 0.99% | 57.6 to 80.5 dB | 0.17 to 0.53% | 59.5 to 73.3 dB |
| ss_cold | 0.28 to 0.65% | 0.41 to 1.50% | 57.4 to 88.3 dB | 0.32 to 0.92% | 53.8 to 66.2 dB |
| ss_hot | 0.28 to 0.57% | 0.34 to 1.16% | 57.4 to 75.7 dB | 0.39 to 0.46% | 54.6 to 61.4 dB |
| ff_cold | 0.27 to 0.65% | 0.73 to 1.29% | 58.0 to 100.9 dB | 0.26 to 0.61% | 57.6 to 87.7 dB |

The figures at code 16 are from the schematic (`untrimmed`), the trimmed ones from the whole circuit with the extracted amplifier (`calibrate`). The notch at code 16 uses the six tap currents in the same FIR equation as the trimmed notch. The two benches are different netlists, so their mismatch draws are not the same devices' draws, and the comparison holds between the ranges, not sample by sample.

The kit's mismatch on taps of this size is small. Before trim no tap is more than 1.5% from its branch, well inside the trim range of -8 to +7.5%. The trim's 0.5% step is coarser than that spread, so calibration does not improve the weights in these draws. The worst trimmed figures (0.92% and 53.8 dB) are a little worse than the worst untrimmed ones (0.65% and 57.4 dB), because every trimmed weight carries up to half a step of quantization besides the comparator's and the branch's errors. The trim is there for what the mismatch model does not hold, such as gradients along the tap row, and for the systematic offset between the PMOS taps and the NMOS branches, which is at most 0.65% on the corners run so far (ff at 1.32 V and 105 C, `signoff/crossed.toml`).

## Notch

The notch depth is the FIR equation evaluated on the calibrated transistor weights. The `calibrate` bench reads the six weights from the impulse response of the whole circuit at the end of the run, and the notch is |w0 - w1 + w2 - w3 + w4 - w5| against w0 + ... + w5, in dB. It is a model figure in that sense, but its weights come from transistors.

## Reconstruction stage

A differential multiple-feedback low-pass of second order with its own two-stage amplifier (telescopic PMOS-pair first stage with regulated cascodes, push-pull output, common-mode feedback through the pair's tail). All figures are from `signoff sim signoff/dac.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` on the stage's schematic, with the decks of the sign-off run, except its current, which is from an operating point of the stage alone. The stage is loaded by 10 kOhm differential and 20 pF a pin and driven through 20 Ohm. The phase margins and the ringing are the worst of that load and 1 pF a pin without a resistor, the two ends of the range in the operating conditions.

The stage is stable in closed loop over the whole pin load. `lpf_ring` leaves it at its operating point for 0.2 us, then drives 20 uA for 1 ns into the pins, with steps of at most 0.05 ns, and compares the swing 1 us later, and any swing at rest, with the kick's early swing. `lpf_loop` reads both return ratios on 1000 points a decade and takes the margin at every 0 dB crossing. A scratch run of `lpf_ring` over 0.3, 1, 3, 6, 10 and 20 pF a pin, each with and without 10 kOhm, in both modes and at the four corners, left at most 0.00046 of the kick after 1 us.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Gain at 1 kHz | within 0.1 dB | -0.014 dB | -0.013 dB | -0.014 dB | -0.016 dB | `lpf_response` |
| Droop to 20 kHz, audio / waveform mode | at most 0.05 dB | 0.005 / 0.002 dB | 0.006 / 0.003 dB | 0.009 / 0.006 dB | 0.003 / 0.001 dB | `lpf_response` |
| Attenuation at 2.5 MHz, audio mode | at least 25 dB | 33.0 dB | 35.8 dB | 36.6 dB | 29.1 dB | `lpf_response` |
| Attenuation at 5 MHz, audio mode | at least 40 dB | 43.8 dB | 46.5 dB | 46.6 dB | 40.5 dB | `lpf_response` |
| -3 dB corner, waveform mode | 1.6 to 2.5 MHz | 1.99 MHz | 1.63 MHz | 1.62 MHz | 2.45 MHz | `lpf_response` |
| Differential phase margin, worst mode and pin load | at least 55 deg | 71.1 deg | 68.5 deg | 78.2 deg | 62.2 deg | `lpf_loop` |
| Common-mode phase margin, worst mode and pin load | at least 55 deg | 66.6 deg | 66.6 deg | 58.1 deg | 71.4 deg | `lpf_loop` |
| Ringing 1 us after a kick at the pins, against its early swing, worst mode and pin load | at most 0.1 | 0.00024 | 0.00021 | 0.00046 | 0.00008 | `lpf_ring` |
| THD at 1 kHz, full scale, worse mode | at most -90 dB | -112.5 dB | -110.2 dB | -100.5 dB | -119.6 dB | `lpf_thd` |
| Settling after a mode change, to 1 mV | at most 5 us | 0.52 us | 0.58 us | 0.94 us | 0.41 us | `lpf_mode` |
| Stage current | | 271 uA | 221 uA | 234 uA | 325 uA | operating point of the stage alone |

![Stage response](img/stage_response.png)

## Long records on the model

Records too long for the whole circuit run on the model. `make model-spectrum` drives it in Icarus with a second-order delta-sigma modulator (Python, no dither) playing a 1 kHz sine at -6 dBFS, and analyses 140,000 clocks after 20,000 clocks of start-up, seven whole periods, so the tone falls on one bin. The model's parameters and trim codes are those that the `model` bench wrote at tt (`model/tt_parameters.txt`, `model/tt_codes.txt`), so the weights carry no mismatch.

| Figure | Value |
|---|---|
| Tone | -6.02 dBFS |
| SNDR from DC to 20 kHz, quantization noise through a noiseless model | 113.7 dB |
| Noise floor near fs/2 | -113.0 dBFS a bin, against -44.2 dBFS for the bit stream itself |
| fs/2 notch of the weights | 120 dB (the floor of the measurement; the pairs match exactly without mismatch) |
| SNDR to 20 kHz at the pins, audio mode | 98.3 dB |
| Noise floor near fs/2 at the pins | -158.6 dBFS a bin |

The model's stage is a second-order low-pass whose natural frequency, Q and gain come from an AC run of the stage at the same corner (at tt 356 kHz, Q 0.78 in the audio mode, and 1.60 MHz, Q 0.77 in the waveform mode). At the pins the stage integrates the whole waveform, including each step's settling, which the model takes from the amplifier's block runs for three step sizes and blends by the step's size. That shape's area does not scale exactly with the data, and it is the likely reason for the in-band floor of about -125 dBFS at the pins that the settled samples at the amplifier do not show. It was not analysed further.

With mismatch the notch follows the calibrated weights, 53.8 dB in the worst of the 20 sign-off samples, and the noise near fs/2 rises with it.

The 113.7 dB is the modulator's quantization noise after the FIR, and nothing else. The model has no device noise, no switching glitch and exactly matched weights. The circuit's own noise is far above it (see Noise below): the same -6 dBFS tone against the 47.8 uV of the noise bench at tt would give about 69 dB.

## Noise

The noise in the audio band is an estimate from `.noise` on `tia` with the six taps at a static code, the bias, 2 pF a side and the wire loads of `dac` (bench `noise`). ngspice has no periodic noise analysis and its devices are silent in transient, so a switching stream's noise is not simulated. The figures below integrate the differential output noise from 20 Hz to 20 kHz. The dynamic range is for a full-scale sine (0.283 V rms differential) against the noise at mid-scale (101010), with the bias lines' terms weighted by the mean square of the output over an idle delta-sigma stream (0.047 of full scale squared, from the model, an upper bound). The signal-to-noise ratio is for the same sine against the worse of the full-scale codes 000000 and 111111.

| Figure | Goal | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Noise at 101010 | | 47.8 uV | 38.1 uV | 58.5 uV | 38.6 uV |
| Noise at the full-scale codes | | 52.6 uV | 45.5 uV | 62.9 uV | 43.5 uV |
| Dynamic range, idle | at least 100 dB | 75.4 dB | 77.3 dB | 73.7 dB | 77.3 dB |
| SNR at full scale | at least 94 dB | 74.6 dB | 75.9 dB | 73.1 dB | 76.3 dB |

Both goals are open (`signoff/pending`). The spectrum falls as 1/f across the band (574 nV/sqrt(Hz) at 1 kHz and 130 nV/sqrt(Hz) at 20 kHz at tt), so flicker noise sets the figure. The contributors at tt, in uV rms in the band, are below. The amplifier's folding and CMFB devices lead, the top sources at 23.5 uV each and the CMFB folding sinks at 15.4 uV each, then the input pair at 16.5 uV each.

| Group | 101010 | 111111 |
|---|---|---|
| Amplifier folding and CMFB devices | 40.6 | 40.6 |
| Amplifier input pair and tail | 23.4 | 23.4 |
| Tap bias replica and vbp | 0 | 15.3 |
| NMOS bias reference (iref) | 0 | 15.2 |
| Input common-mode sinks | 7.5 | 7.5 |
| Taps | 5.3 | 5.3 |
| Rf | 2.2 | 3.9 |
| Output stage | 0.1 | 0.1 |
| Total | 47.8 | 52.6 |

At mid-scale the bias lines move both summing nodes alike and cancel. At the full-scale codes every tap copies the bias replica's noise into one side. The replica runs at 40 uA with twice the area it had, which halved its share. A resized amplifier (longer top sources and CMFB sinks, twice the input pair's fingers, larger Miller and lead capacitors) was drawn and reached 79.8 dB with every amplifier row met, but it is not in this release, because with it the operating point of `tap_cal` failed at the crossed corner ff_hot. With a noiseless amplifier the sinks, taps and Rf alone would give 89.5 dB.

At the pins (`lpf_noise`: `tia` and the stage at 101010, audio mode, the same estimate at a static code) the noise at tt is 49.6 uV, a dynamic range of 75.1 dB against the goal of 96 dB. The stage's own devices give 13.1 uV of it (86.7 dB on their own): the input pair 7.6 uV a device, the first-stage loads 4.0 uV a device and the network's resistors about 4.4 uV in all. Both goals are open. The resistors alone allow about 96 dB with the 200 pF of the stage, so the stage needs more capacitance or a quieter amplifier before its own figure can meet 96 dB.

## Power

| Part | Power at tt | Source |
|---|---|---|
| Core and stage: bias, taps, amplifier, interface buffers, reconstruction stage | 2.34 mW | transistors, extracted amplifier, schematic stage (`stream`, supply current after calibration) |
| of which the stage | about 0.33 mW | 271 uA, operating point of the stage alone |
| Reference current | 12 uW | 10 uA at 1.2 V, drawn from its own supply |
| Logic | 19.8 uW | the flow's power report at the typical corner (1.2 V, 25 C) after calibration, the controller's clock gate shut, din with half a transition a clock |
| All | 2.37 mW | |

The comparator and the reference branches are off after calibration. After calibration the clock reaches only the shift register and the reset synchronizer (8 of 61 flip-flops). With the controller's clock running the logic drew 91.1 uW. The core, the stage and the logic together are held to 2.4 mW by the sign-off's goal `total_power_mw`.

## Area

| Block | Area | Source |
|---|---|---|
| Amplifier (`ota`) | 23,651 um2 (163 x 145 um) | drawn layout |
| Feedback resistors and capacitors (`tia` without `ota`) | 600 um2 | estimate |
| Bias | 23,400 um2 | estimate |
| Taps (all six) | 43,100 um2 | estimate |
| Calibration path | 20,200 um2 | estimate |
| Comparator | 700 um2 | estimate |
| Analog core | 111,700 um2 | layout and estimates |
| Reconstruction stage | 150,900 um2 of devices, 138,100 of them MIM plates; 423,000 um2 with the amplifier's ratio | estimate, an upper bound |
| Logic | 13,100 um2 | the flow's core area (6,200 um2 of cells) |

The estimates are each block's device area times the ratio that the drawn amplifier shows between its layout and its device area (2.81). A MOS device counts its gate with 0.3 um on every side for the contacts and the diffusion, resistors and capacitors their drawn size. `make area` (`scripts/device_area.py`) prints the table from the netlists. The stage's estimate with the amplifier's ratio is an upper bound, because an array of MIM capacitors packs close to its plate area. The bias is large for its current because of the 40 x 40 um capacitor on vr and the tap replica of 80 long units, and the calibration path because its reference branches are long NMOS devices.

## Plots

`scripts/plots.py` (`make plots`) draws the plots from the files of the sign-off run (tt, or the four corners where the plot shows them) and the amplifier's GDS, and `make model-spectrum` (`scripts/model_spectrum.py`) draws the model's spectrum.

![Impulse response before and after trim](img/impulse.png)

![Step and stream against the ideal FIR](img/stream.png)

![Loop gain](img/loop_gain.png)

![Full-scale step](img/step.png)

![Model spectrum](img/model_spectrum.png)

![Amplifier layout](img/ota_layout.png)

## Not covered

The noise is an estimate at static codes, as said above. Only the amplifier is drawn. The reconstruction stage is simulated as its schematic, and no stage figure is from an extracted layout. The other blocks are schematic netlists with estimated wire loads, and their areas are estimates.
