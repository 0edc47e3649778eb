# Design failures

Each entry is a failure met while building the design, with its cause and the fix.

## Logic in d_cosim

- **ngspice hung at the start of every whole-circuit run.** The d_cosim shim for Icarus loses output ports wider than 32 bits, and the first logic wrapper had one 48-bit output. Fix: the wrapper gives two 24-bit output ports, which the deck still lists as one vector.
- **The logic's outputs came out in the wrong order.** d_cosim maps the first node of a SPICE vector to the most significant bit. Fix: the wrapper's port comments list the nodes first to last, and the harness follows them.
- **Control lines read as file redirects.** In an ngspice control block, `>` and `<` in a `let` or `if` redirect output. Fix: the decks use `gt` and `lt`.

## Bias

- **The cascode lines floated at ss_hot.** The first bias tied the NMOS cascode's gate to the reference input but never drove the `vbnc` port. Fix: `vbnc` is taken from the reference input through a resistor.
- **The PMOS replica's drain sat only 40 mV from vdd at ss_cold.** The resistor that sets the cascode's gate below the mirror's dropped 0.12 V, and the cascode's Vsg rose above the mirror's at -40 C. Fix: 0.29 V across that resistor, which leaves 0.28 V on the mirror at every corner.

## Tap

- **Tap 0's trim LSB could not be a width-scaled cell.** A 0.15 to 0.16 um cell at l=4u carries 0.92 to 1.93 times its width share over the corners, where a 4 um cell carries 0.93 to 0.96. Fix: a ladder that halves the current at every node, built from cells close to the unit's width, with the main source of whole unit cells plus one fractional cell.
- **The major trim step came out 20% low at ss_hot.** With the used bits joined at the main source's drain (vdd - 0.25 V), the ladder cells had about 0.1 V across them. Fix: used bits go below the cascode and unused bits to a PMOS dump to vss, so every ladder drain sits near 0.5 V.
- **Break before make on a falling bit.** The first NAND driver turned the sump switch off about 0.1 ns before the sumn switch came on, because the complementary latch output lags by an inverter. Fix: cross-coupled gate drivers in which each gate rises only after the other side's gate is low, with the cal gate in the same interlock.
- **No hold margin at ff_cold.** With the transmission gate straight on d, the latch closed one inverter after the clock. Fix: an inverter ahead of the transmission gate.
- **The 156-unit tap's latch was too slow.** After the hold fix, the minimum-size latch only reached 0.7 V before closing. Fix: the latch scales with the driver's multiplier.

## Amplifier

- **Outputs stuck at the rails in the first operating point.** The input pair's drains were on the wrong folding nodes, so the loop was positive. Fix: the drains were swapped.
- **A second operating point with the outputs high and the pair cut off.** The common-mode feedback acted only on the top sources and could not supply the missing pair current. Fix: the feedback also drives part of the folding sinks, and the fixed sink stays below the largest top current. Recovery from forced-high initial conditions was run at every corner.
- **The PMOS cascodes went into triode.** A cascode bias of vdd - 0.65 V left the top sources no room. Fix: a stacked replica bias for each cascode gate.
- **Low DC gain.** 20 kOhm common-mode sense resistors loaded the outputs. Fix: 100 kOhm.
- **Common-mode phase margin near zero.** Long mirror diodes in the feedback path with large ratios put a pole near 30 MHz. Fix: l=0.25u mirrors with 20 uA diodes.
- **Settling of 31 to 34 ns.** The 190 uA output sinks limited the falling slew while the summing-node jump fed current back through Rf. Fix: 280 uA output loads.
- **Summing-node split of 3 mV at ss_hot.** The cascodes left saturation. Fix: wider cascodes, lower current density on vbout and retuned cascode stacks.
- **Settling of 21 ns at ss_cold.** The feedback set only 46 uA in the folding branches there, which limited the first stage's slew. Fix: a 100 uA fixed folding sink and rebalanced ratios, which also removed an 18 mV common-mode offset.
- **Output loads 28% high.** A 4 um reference mirrored into 8 um loads, and the narrow-width effect differs. Fix: every device on vbout repeats the reference finger.
- **Input sinks at 117 uA instead of 188 uA.** l=2u devices on the long unit's gate voltage. Fix: l=4u with the width set by simulation.

## Comparator and calibration path

- **4.6 mV offset from kickback.** The strobe coupled through the latch's inputs into the preamplifier and through the input devices' Cgd onto ical. Fix: PMOS cascodes with their gates on vss between the pair and the loads.
- **The latch's offset dominated.** A preamplifier gain of 3 and minimum-length cross-coupled devices gave 2.4 mV referred to the input. Fix: a gain of about 5.4, 8 um2 latch inputs and l=0.5u cross-coupled devices.
- **State-dependent load on the latch outputs.** The StrongARM drove the SR gates directly, and the nominal offset was -0.8 mV. Fix: an inverter on each output ahead of a NAND latch.
- **One LSB of tap 0 gave only 4.7 mV at ss_hot.** About 200 fF sat on ical. Fix: fingered cascodes and a 55 fF Cint, since the preamplifier and the active branch already add about 120 fF.
- **Branch switch too small.** A 0.5 um switch dropped 60 mV at ss_hot and pushed the cascode into triode. Fix: 2 um.
- **Reset switch too weak.** 6.5 kOhm at ss_cold. Fix: 3 um with a half-size dummy for the injected charge.
- **The kit's width mismatch does not shrink with m.** A single m=16 device keeps a 0.2% floor. Fix: each branch is split into four instances, as it will be in layout.
- **The 16-unit taps missed a falling bit at ss_cold.** The latch's keeper (l=0.5u) held the internal node against the minimum-size input inverter, which only reached 0.38 V. The settling bench caught it, because the falling step did not return to its starting level. Fix: a keeper of l=2u.

## Calibration

- **Trim codes 8 to 13 codes off in a run without mismatch.** Turned on from zero, a reference branch drew 0.35 pC out of vr through the reset switch (vr fell by 0.25 V) and kicked vbn, whose slow recovery changed the branch currents during the next trials. Fix: the branches run into a park node from reset on and are steered into ical one at a time.
- **Outputs saturated for a microsecond after calibration.** Stopping the branches with their gates on vbn pulled vbn down by 24 mV, which starved the amplifier's input sinks and the PMOS replica. Fix: the branches' gates and cascodes are cut from vbn and vbnc by switches before the branches stop.
- **The bench's short reset left vbn 28 mV high when calibration started.** The logic parks the branches as reset begins, and vbn needs about 2.5 us to recover from their turn-on. Fix: the whole-circuit benches hold reset for 3 us with the clock stopped, and the interface asks for 5 us of reset after power-up.
- **Start-up took 6 us.** The PMOS replica's 5 uA slewed the 30 pF of tap gates on vbp. Fix: 20 uA in the replica.

## Logic and benches, second round

- **The flow's front end rejected the controller.** `read_slang` takes only the asynchronous reset in the reset branch of an `always_ff`, and both branches read `if (!rst_n || held)`. Icarus and Verilator accept that form, so no simulation saw it. Fix: rst_n alone clears the registers, and while `held` they keep their reset values. The old and new RTL gave identical outputs over 32,000 random clocks with random resets, and `make lint` now elaborates the logic as the flow does.
- **The loop bench judged a copy of the feedback network.** `tia` joined cms to cmi inside, so the loop bench carried its own Rf, Cf and wire loads. Fix: `tia` has cms and cmi as ports, `dac` joins them, and every amplifier bench instantiates that `tia`.
- **A whole-circuit run stopped with "timestep too small" at ff_cold.** One mismatch draw stopped 1.4 ns after a rising clock edge, ten cycles after done. The tap latches were not the cause. They closed 1.2 ns before the data moved. The step collapsed on the falling edge of d3, where a kit buffer drove the tap's bare input gate with a 30 ps edge and 50 mV of overshoot, because the data lines had no wire load. Fix: estimated wire loads of 20 fF on d0 to d5 and cal0 to cal5 and 10 fF on int_rst and cmp_en, the Metal2 that runs from the logic along the tap row.

## Amplifier layout

- **Devices missing from the layout.** Magic does not place a generated cell on an identical copy of itself, so 12 fingers and one Miller unit were lost. Fix: each cell is generated at a spot of its own and then moved.
- **Metal2 minimum area (M2.d).** The generator's gate pads and the rppd head pads are smaller than 0.144 um2. Fix: a Metal2 stub on each pad.
- **rppd without EXTBlock.** Magic writes rppd without layer 111/0, so the kit's decks did not see the resistors. Fix: `layout/extblock.py` adds the layer to the GDS.
- **The Miller capacitors could not be drawn as one square.** The cap_cmim generator stops at 30 um a side. Fix: two units a side.
- **Wider mirror fingers moved the currents.** At l=4u a 30 um finger carries 4% more current than four narrower ones at tt, 15% more at ss_cold and 2.5% less at ss_hot. Fix: every mirror finger keeps the width of its reference in the bias.
- **The extracted amplifier made every whole-circuit run 1.6 times slower.** The extraction gives each of the 383 drawn fingers a device of its own, where the schematic has 28 instances with m. Fix: the layout script extracts a flat copy of the cell itself, and `layout/merge_fingers.py` joins equal fingers in parallel into one device with m, keeping every capacitor and the sum of the junction areas.
- **Magic's own merge doubled the dummies' junction area.** `ext2spice merge conservative` keeps the first finger's drain and source areas, and one dummy finger carried the whole 41 um2 of fp's shared diffusion. Fix: the merge is done by the script, which sums the areas of the fingers it joins.
- **The merged netlist lowered the phase margins by 3 to 4.5 degrees.** The kit's MOS models add an estimate of overlap and fringe capacitance unless `pre_layout=0` is given, so the extraction's parasitics were counted twice. Fix: the merged devices carry `pre_layout=0`, as the sign-off's own extraction does.
- **Magic lost the ports and the resistors when it read the GDS back.** Labels come back without their port flags, and the rppd bodies, whose EXTBlock sits in the top cell, come back as plain poly. Fix: the extraction runs in the drawing session, on a flat copy of the cell.
- **The resistor bodies left the operating point singular.** Magic gives every rppd body a node that only capacitors touch. The nominal runs got through on ngspice's transient fallback, but four of five mismatch draws of `calibrate` at ff_cold stopped at their operating point. Fix: `layout/merge_fingers.py` drops the capacitors of nodes that reach no device, because the kit's rppd model carries the body's capacitance.

## Amplifier margin

- **Settling of 21.5 ns at ss_cold and 20.4 ns at ss_hot with estimated wiring.** The first stage slewed for about 15 ns into 1.9 pF (0.44 V a side at about 25 V/us). Fix: 1.5 pF Miller capacitors.
- **The falling output overshot 3.5% with 1.5 pF.** The 280 uA loads could not sink the load, Miller and Rf currents at the faster slew, so the driver cut off and its gate overshot by about 100 mV. Settling at ss_hot rose to 22.2 ns. Fix: 350 uA loads and drivers a quarter wider, which also raises the output pole.
- **A slow tail at ss_cold.** The error stayed near 1% from 16 to 18 ns, and a small step showed it too, so it was linear. The nulling resistor's zero sat below crossover at cold. A longer resistor made it worse, and a shorter one made ss_hot ring. Fix: 4.5 um instead of 4 um.
- **The summing nodes split by 2.15 mV at ff_hot_wcs.** With fast devices at 1.08 V the output drivers need little gate drive, so op sits high and the PMOS cascodes of the folded cascode had only 0.10 V across them. The DC gain fell to 46 dB. The top sources above them had 85 mV more than they needed. Fix: the device of the cascode bias that stands for the top sources (xmcasp2) is 1.5 um wide instead of 1 um, which lifts vbcasp and gives the cascodes that room.

## Sign-off runs

- **A clean CI run failed start-up at ff_cold, and the one before had passed.** Magic numbers devices and capacitors in an order that changes from one extraction of the same layout to the next, and the start-up run at ff_cold stopped with "timestep too small" at 0.40 us for one such order. The run follows the order of the matrix, so the same design gave different results. Fix: `layout/merge_fingers.py` sorts and renumbers the netlist, which is now the same for every build. The start-up bench also feeds the supply through 1 Ohm, as a regulator would, and with it the order that had failed runs through.

## Controller bench, tap hold and flow

- **The controller bench saw ref_en one falling edge late.** The bench read the outputs at the falling edge itself, before the logic's own falling-edge registers had updated. Fix: the bench reads 1 ns after each edge.
- **The first tap hold bench took 30 s a run and 40 minutes a corner.** It swept the delay on the whole `dac`, amplifier included, with a 5 ps step limit. Fix: the taps, the bias and the comparator with the wire loads of `dac`, a 50 ps step limit (the requirement moved by 1 ps against 5 ps at ss_hot) and a bisection to 10 ps in 10 runs.
- **The flow inserted 83 hold buffers among 61 flip-flops.** The clock uncertainty of 0.25 ns applied to hold as well as setup, although a hold check sees the same clock edge twice. Fix: 0.05 ns for hold, which left 13 hold buffers, where the worst endpoints are the d and cal ports that the tap latches constrain.
- **The kit's cell models did not compile alone.** The flip-flops and muxes use the primitives of `sg13g2_udp.v`, and Icarus prints a "sorry" for every edge-sensitive specify path. Fix: the netlist's bench reads both files and keeps Icarus's messages in a log.
- **The reset test named the wrong bits.** Its output vector was declared 49 bits wide for 48 outputs, so every name was one bit off and one zero bit was sampled for nothing. A test that plants a register without reset and checks the names found it. Fix: 48 bits.
- **Synthesis mapped for a clock period of 0.** The platform reads the period for ABC from a line `set clk_period` or a literal `-period` in the SDC, and the SDC named its variable `period`. Fix: the SDC sets `clk_period`. The netlist came out the same at 50 ns, because nothing in the logic is near the period.

## Real-number model

- **Every tap current read as zero in Icarus.** Icarus 13 reports a part select with a variable index, `trim[5 * tap +: 5]`, as unknown in `$isunknown`, so the model took each code for an unknown one. Fix: the code is copied into a local variable before the check.
- **An unknown parameter name passed silently.** A `case` on a string inside a function made vvp print "VVP ERROR: %cmp/u operand width mismatch" at run time and still exit 0. Fix: an if-else chain of string compares, and the model bench and the spectrum script fail on any error line from vvp.
- **The first model bench run could not read its tap currents.** ngspice wrote "Note: Starting dynamic gmin stepping" to stderr, which landed inside a `tap_current` line on stdout. Fix: each deck's stderr goes to a file of its own, and both files are searched for errors.
- **The model's waveform missed by 4.7% of full scale, 2.9 ns after an edge.** The first model took one normalised step from the 32-unit step of the amplifier's block run, limited to 72 V/us, the mean slope of the full-scale step. That gave 0.131% at the settled instants, but a 156-unit step of the transistors rises at 113 V/us, so the large-signal response is not a linear one with a slew limit. Fix: step tables for three sizes (32 units, 156 units, all taps) from the same block run, interpolated by the size of each step. The waveform error fell to 1.15% at 3.5 ns after an edge, and the settled figure stayed at 0.131%.
- **The spectrum's SNDR read 62 dB on an exact FIR output.** The record began with the modulator's start-up, which leaks across the band without a window. Fix: the modulator runs one period of the tone first, and the analysis takes the seven whole periods after it, so the tone falls on one bin. The SNDR is then 113.7 dB.

## Common-mode loop and whole-circuit run time

- **A cascoded input-pair tail did not fit.** A cascode would take the tail's output conductance (about 20 uS at tt) out of the positive common-mode path through Rf and the summing nodes. The tail has only 76 mV of Vds over Vdsat at ss_hot and 92 mV at ss_cold (`oppoint`), less than a cascode device's own saturation voltage of about four thermal voltages. The tail is left as it was. The path stays inside the return ratio that `loop` now reads at the outputs, and the common-mode step shows a slow creep of about 0.4 mV after the fast response, which is this path.
- **ff_cold stopped with "timestep too small" at 3.35 us.** The whole-circuit runs had taken 42% less CPU time at tt with ngspice's trtol kept at 7 (ngspice drops it to 1 for the whole circuit when the logic's XSPICE bridges are present) and a 5 ns step limit. With both changes, `calibrate` at ff_cold stopped 6.5 cycles into calibration. Either change alone ran through. Fix: trtol 7 with the 2 ns step limit kept, 30% less CPU time than before (51 against 73 CPU-s for the first 4 us at ff_cold).
- **A held-out draw stopped 4.45 us into calibration at ff_cold.** Before the stage was on the amplifier's outputs, `signoff sim signoff/dac.toml calibrate --seed 13 --corner ff_cold` stopped its fourth draw (seed 130004) with "Timestep too small" and "cause unrecorded", so ngspice named no node. The last accepted point lies 1.06 ns after the falling edge of a held clock. There the comparator resolves a trial that the logic never reads, because ical is held on vr, while taps 2 and 3 switch sides. In the next step y of the StrongARM turns down and the output latch starts to flip, and Newton failed at every step size down to ngspice's minimum of 20 zs. An iteration limit of 100 and the logic's input bridges moved 10 V off ground changed nothing, and the run stopped at the same instant each time. The same draw ran through with 1 fF on each internal node of the comparator, with 1 fF on each internal node of the taps' latches and gates, with the integration stopped and restarted shortly before that point, and with ngspice's own trtol of 1 (488 against about 320 CPU-s for the whole run). The stop is therefore not tied to one node or device, and it points to the step history that trtol 7 lets through the StrongARM's regeneration while two blocks switch at once. These were scratch copies of that draw's deck, extracted amplifier and schematic blocks. With the stage, all five draws of seed 13 run through on the same views, and nothing was changed for it. If a draw stops this way again, a comparator that is not strobed in the held clock would remove the coincidence without touching a tolerance (not tried).

## Measurements and their loads

- **Calibration paths in reset pulled vr to ground.** At tap_cal's operating point cal was still low, so every branch drew its current from vr through its reset switch, and vr settled at 10 mV. Fix: cal is high from the start, so each tap feeds its own branch.
- **untrimmed read its branches at a quarter of their current.** With the taps in the amplifier, vr had to supply all three branches (125 uA) through the reset switches, collapsed, and the ratio read 371%. Fix: taps 0 to 2, then taps 3 to 5, meet the branch of their weight in calibration.
- **The trim sweep's 156-unit tap stopped rising above code 27 at ss_cold.** In reset, the tap's 8% excess over its branch at code 31 flowed into vr and lifted it until the tap lost headroom, and the smallest step read -0.084%. Fix: the taps are read in sump, with three taps into sumn.
- **The first start-up windows failed every corner.** The summing nodes sit 20 to 34 mV below vr, and the PMOS cascode gate is 0.16 V above ground at ss_hot. Fix: 50 mV for the summing nodes, and a gate line's 0.2 V margin is taken from the rail that turns its devices off.
- **tap_hold wrote no run files.** ngspice read `$run.dat` as one variable name. Fix: `{$run}`.
- **The first short model bench ran past its 10 minutes.** It ran all four block decks and the logic's calibration on the model, and the calibration deck, with the amplifier now on the taps, took 2.7 CPU-minutes for 1,400 ns. Fix: the short bench runs only the taps and tia decks with the model at code 16. The calibration deck runs 800 ns with 100 ns windows, and the two halves of each window agree within 0.01%.
- **The taps deck could not write a table from its loop of operating points.** ngspice would not fill a vector by index inside the loop. Fix: each operating point appends one record with its trim lines, and the reader takes each code back from those lines.

## Noise

The rows `dynamic_range` (100 dB) and `full_scale_snr` (94 dB) are open. Three attempts were made on the leading contributors, each run with `signoff sim signoff/dac.toml noise --corner tt` and the benches named.

- **Attempt 1, the tap bias replica (kept).** The bias lines added 27 uV at the full-scale codes. The replica went from 40 to 80 units (40 uA) with its resistor halved, so the cascode drop is unchanged. The full-scale noise fell from 54.7 to 52.5 uV at tt (SNR 74.3 to 74.6 dB). Start-up became faster (1.49 us worst, at ss_hot), and tap_ratio, untrimmed and trim_sweep moved by less than 0.01%. The NMOS reference's 15.2 uV remains at the full-scale codes. A low-pass in the tap gate line with its pole below the band was not tried, because a 20 Hz pole is an 8 ms time constant against the 5 us start-up row, and it would need a bypass switched by the logic.
- **Attempt 2, the amplifier's flicker noise (schematic, scratch copy).** At 101010 the top sources give 23.5 uV each, the input pair 16.5 and the CMFB sinks 15.4, of 47.8 uV. Top sources and CMFB sinks at twice the width and length gave 35.1 uV (78.0 dB) but left 57.6 degrees of common-mode margin at tt, too thin for the extracted cell. An input pair of one 28 um finger a side raised the tail by 0.1 V at ss_hot and took it 22 mV out of saturation, where eight 14 um fingers lowered it by 40 mV.
- **Attempt 3, the amplifier resized within its margins (drawn, not kept).** The top sources, the CMFB sinks and their diodes at l=0.5u, and the input pair at eight 14 um fingers a side gave 28.5 uV (79.8 dB) on the schematic. Drawn and extracted, with the two compensation changes below, it gave 28.5 uV at 101010 at tt (79.8 dB, 77.9 dB at full scale) and 34.3 uV at ss_hot (78.3 dB), and every locked and own row of `signoff/dac.toml` was met. The leading devices were then the top sources and the input pair (11.3 uV each) and the CMFB sinks (8.9 uV each). It was taken back, because with it the operating point of `tap_cal` failed at the crossed corner ff_hot (1.32 V, 105 C): dynamic and true gmin stepping and source stepping all failed, and more gmin or source steps, a larger iteration limit and 1 TOhm shunts on every node did not help. The tree keeps the amplifier of the landing. Four times the area gave 18.7 uV (83.3 dB) on the schematic but 50 degrees of common-mode margin. With a noiseless amplifier the sinks, taps and Rf alone give 9.5 uV (89.5 dB), so 100 dB is out of reach by sizing the amplifier alone.
- **The longer top sources made the common mode overshoot.** With the top sources and their diode at 0.5 um, the outputs overshot a 20 mV step on vcm by 35% at ff_cold and 26% at tt, because the CMFB's fast path through cmd is slower. A shorter top source (0.4 um) or narrower top sources helped little. Fix: CM lead capacitors of 14 um a side and 1.7 pF Miller capacitors, which gave 18.4% at ff_cold (`cm_step`, extracted amplifier).
- **The wider input pair cost differential margin.** At eight fingers a side the pair's gm raised the crossover, and the phase margin at ff_cold fell from 71.1 to 59.2 degrees. Fix: 1.7 pF Miller capacitors, which gave 62.5 degrees, with settling at most 19.5 ns (ff_hot_wcs). A 1.8 pF capacitor no longer fitted beside the nulling resistor and shorted zp to cms in the layout.

## Reconstruction stage

Every figure here is from `signoff sim signoff/dac.toml BENCH --corner C` on the stage's schematic, with the amplifier of `tia` extracted where a bench holds it.

- **A first amplifier of 45 dB.** A PMOS pair with long NMOS loads and a push-pull output gave about 37 dB in the first stage, and the second stage drives about 2.6 kOhm (the pins' 10 kOhm differential in parallel with the network), so it added almost nothing. The gain missed its 0.1 dB window at tt and ss_hot, THD read -19 dB at every corner and the common-mode margin was 16 to 33 degrees. The kit's NMOS keeps gm/gds near 20 at 0.2 to 0.3 V of Vds at any length, so longer loads did not help. Fix: a telescopic PMOS-pair first stage with regulated NMOS cascodes. The loop gain is 67 to 76 dB at 1 kHz and THD -100.7 dB at worst (ss_hot).
- **40 dB at 5 MHz missed by 2 to 6 dB.** The input reaches the output past the amplifier, through R, the node X and R again, and with a 3 to 6 MHz crossover the amplifier's output impedance at 5 MHz was high. Fix: C1/C2 raised from 4 to 8 (single-ended), with R = 12 r, the low-r solution for Q = 0.71. C1 shunts X harder and C2 loads the outputs less. att_5m is 40.7 dB at worst (ff_cold).
- **The common-mode loop through C2.** With the CMFB on the first stage's loads, the margin stayed near 20 degrees with larger lead capacitors on the CM sense too. Splitting the loads into a fixed and a CMFB part gave 71 degrees, but its devices carried the largest flicker noise (below). Fix: the CMFB acts through a cascoded sink on the pair's tail, where its noise is common-mode. The margin is 58.1 degrees at worst (ss_hot).
- **A 20 mV output common-mode error.** The kit's NMOS at 16 um width carried 3.1 times the current of an 8 um device at the same bias, where 2 was meant. Fix: every NMOS mirror repeats one unit. The error is -11 to +11 mV over the corners.
- **A second operating point with both outputs at vdd.** At ss_cold, with the inputs on vcm and the supply ramped from zero, the pair was cut off and the fixed output sources held the outputs at 1.03 V. Fix: a start-up path from the tail to the pair's drains, whose gates see vbl through about 200 kOhm and a capacitor to vdd. It leaks below 1 uA a side at the ss corners and is off at tt and ff_cold. A transient started in that state now recovers, and `startup` comes up at every corner (2.06 us at worst, ss_cold).
- **A noise bench that never ran its analysis.** With vdd named as the noise input source, ngspice's noise analysis gave up on its own operating point, although the operating point before it converged. Fix: iref carries the AC unit and is the input source, as in the `noise` bench.
- **Probes lost inside dac_audio.** The start-up and calibration decks probed `xdut.vr` and the bias lines, which sit one level down once dac_audio holds dac. Fix: `xdut.xdac.NET`, and `xdut.NET` for vcm, vbtail and vbout, which are dac's ports.
- **Oscillation at the ends of the pin load.** With 1 pF a pin and no resistor the stage oscillated at every corner, and at ff_cold also with 10 kOhm and 20 pF (`lpf_ring`: 24.5 at worst against the limit of 0.1, ss_cold in the waveform mode, and 3.19 at ff_cold with the heavy load). On 1000 points a decade `lpf_loop` saw 1 + T circle the origin at ff_cold. The cascode boosters ran on about 2 uA, so the cascodes' sources, where Cc feeds back, looked inductive up to tens of MHz and formed a lightly damped resonance with Cc between 20 and 90 MHz. With a light load the loop through Cc crossed over near it. The benches had missed it, because `lpf_loop` took 40 points a decade at the heavy load only and every transient ran gear with steps of 1 ns or more. Fix: boosters of about 26 uA with twelve fingers of xman, which keep the loads' Vds, cdd at twice its area, the always-in parts of C2 and C1 5.5% larger to center the waveform corner again, and 500 Ohm with 1.9 pF from each output to ground. Four attempts came first:
  - cdd eight times larger: stable everywhere, but the amplifier slowed and the differential margin in the waveform mode fell to 46.6 degrees at ss_hot.
  - 3 or 6 pF on each output: the heavy load and the waveform mode were mended, and the audio mode oscillated harder with 1 pF on the pins.
  - 1 or 2 kOhm in series with Cc, or 1 or 4 pF on the boosters' outputs: worse. Faster mirrors in the output stage: no change.
  - cdd four times larger with boosters of about 6.5 uA: stable, but the waveform corner reached 2.79 MHz and the attenuation at 5 MHz 39.7 dB at ff_cold.

  With eight fingers of xman the loads' Vds rose by about 15 mV, and the output common mode at ff_hot followed it to 39 mV above vcm, so `startup` missed its 20 mV window at the crossed corners ff_hot, ff_hot_wcs and fs_hot (`signoff sim signoff/crossed.toml startup`); twelve fingers put it back at -11 mV. With boosters of 13 uA the booster loop itself still rang near 100 MHz (decay time about 0.1 us at ff_cold with 0.3 pF on the pins), and without the output resistors the CM loop came back above 0 dB at 140 to 200 MHz, with 55 degrees at its second crossing at ss_cold.
- **A margin read at the first crossing only.** A resonance past crossover can lift T above 0 dB again without circling -1. `lpf_loop_post` takes the worst margin over every 0 dB crossing, each as the angle between T and -1. On 7000 points the gain-phase check built a matrix of several GB and its post was killed at ff_cold. It now thins the record to about 50 points a decade first.

The stage's own noise is open (`lpf_own_noise`, 96 dB at tt). Five attempts, each run with `lpf_noise` at tt:

- **Attempt 1.** The first amplifier on the n = 8 network gave 21.3 uV (82.5 dB): the CMFB part of the loads 9.6 uV a device, the input pair 8.7, the fixed loads 6.8.
- **Attempt 2.** Every NMOS mirror unit at 16u/4u: 12.2 uV, but the common-mode margin fell to 30.6 degrees at ss_cold (a pole on the CMFB line).
- **Attempt 3.** Only the fixed loads enlarged and the pair at 12 fingers: 15.5 uV, with the CMFB part of the loads the largest contributor (7.8 uV).
- **Attempt 4.** The CMFB moved to a sink on the tail, the pair at 12 fingers: 11.6 to 11.8 uV, but the differential margin at ff_cold fell to 58.6 degrees or lost its meaning (a right-half-plane pole). A pair of 20u/4u at six fingers gave 13.0 uV with less margin.
- **Attempt 5 (kept).** The CMFB on the tail, the pair at 20u/2u and eight fingers (320 um2 a side), fixed loads of 15 units of 16u/4u: 13.2 uV (86.6 dB). The pair gives 7.6 uV a device and the loads 4.0. The network's resistors alone give about 4.4 uV (96.1 dB), because R is 14.4 kOhm in the n = 8 network, so 96 dB for the stage would need an amplifier of about 1 uV. The amplifier's white noise alone is 2.5 to 3.5 uV at this current. More capacitance (the noise falls as its square root) or a chopped stage is the way on.

## Controller clock gate

- **The clock tree balanced the free clock against the gated one.** The stock flow's clock tree put three delay buffers and a tree of their own on the free clock to match the gate's insertion delay, which cost 3.3 uW (23.1 uW in all). Only the static reset-release line crosses into the gated clock. Fix: the tree is built without insertion delay. The logic draws 19.8 uW after calibration (`flow`), against 91.1 uW with the clock running.
- **set_case_analysis on the gate's enable crashed the power report.** The installed OpenROAD stopped in its power analysis, and the case would also have dropped the gated clock's timing checks. Fix: the enable pin gets activity 0 and duty 0 for the power report only.

## Datasheet plots

- **`make plots` had gone stale.** It read the untrimmed taps from lines that the deck no longer prints, and the loop gain through a reader that the loop's post script no longer has, since both figures moved into tested post scripts. Fix: the plots use the post scripts' own readers (`untrimmed_post.currents`, `loop_post.read_probes` and `return_ratio`), and the stage's response plot reads `lpf_response`'s records the same way. The plots in `doc/img` are drawn from the CI's sign-off run of this step.
