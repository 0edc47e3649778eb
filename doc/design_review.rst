Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. Each fault below came with a failing case worked
through by hand. The table gives the fix that went into the plan and the bench or
test that now covers it. Every bench named here is a ``[[bench]]`` of
``signoff/dac.toml`` with its own ``[[spec]]`` row, so it runs at every corner in
CI, and a miss shows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A folded cascode alone can't carry the tap current
     - Code 111110 at tt: one output must source 188 uA and the other sink
       63 uA, more than the pair's tail can steer, and the summing nodes move
       by I/gm (186 mV at full scale)
     - serious
     - Class-A output stage with Miller compensation after the folded cascode
     - ``tia_codes`` (summing-node split at most 2 mV, smaller input device at
       least 10% of the tail, codes 000000 to 111111), ``settle`` (both step
       directions), ``loop`` (mid-scale and both full-scale codes)
   * - Comparator offset breaks the weight error of taps 0 and 5
     - Tap 0 at ss_hot with cap wcs: 15 mV on about 165 fF over 25 ns is
       99 nA, 1.24% of tap 0, so the tap reaches 2.3%
     - serious
     - Offset below 3.5 mV at 3 sigma referred to ical, preamplifier inputs of
       at least 7 um2
     - ``comparator_offset`` (5 fixed-seed samples at each corner),
       ``calibrate`` tap error with 5 samples at each corner
   * - The cal switch shares the tap current with a live pair switch
     - Tap 2 calibrated with d = 0: about half the current reaches ical and the
       code pins at 31
     - serious
     - The driver turns both pair switches off while cal is high, making the
       cal path first, with cal retimed by the data latch
     - ``tap_cal`` (current left in the summing nodes at most 0.05% at d = 0
       and d = 1), ``calibrate`` trim margin (every code away from 0 and 31)
   * - vr and vcm followed the rppd sheet
     - ss_hot: the summing nodes rise to 0.447 V and the all-zeros output to
       0.783 V
     - serious
     - vr is VDD/3 from an rppd divider, vcm is vr plus a copy of the quarter
       current in eight Rf segments
     - ``oppoint`` (each output at least 0.15 V from either rail, output
       devices 50 mV into saturation, the tail in saturation)
   * - CI time left out the mismatch runs of the whole circuit
     - 24 whole-circuit runs of 130 cycles give 30 to 43 minutes on 8 cores
     - minor
     - ``calibrate`` stops after the impulse, ``stream`` carries full scale,
       stream error and power at the plain corners, static lines come through
       bridges
     - CPU time of ``calibrate`` and ``stream`` at tt and ss_cold and the CI
       wall time, recorded in the README
   * - Trim steps can't be built from whole unit cells
     - Tap 0 needs trim steps of 0.08 units
     - minor
     - Main source from whole unit cells, trim bits of the unit's length with
       their width scaled
     - ``trim_sweep`` (codes 0 to 31 on taps of 16, 79 and 156 units, every
       step 0.5% +- 0.125%)

Second reading of the plan
--------------------------

A second reading of the plan and the specification, again without simulation,
gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Calibration can freeze its codes before the bias has settled
     - Reset released while the reference branches are 10% low and still
       settling: tap 0 keeps a code about 5% off
     - serious
     - rst_n must stay low until 5 us after the supply and the reference
       current are valid (README, interface)
     - ``startup`` (every bias line within 1% inside 5 us), ``calibrate_ramp``
       (supply ramp, reset released at that limit, tap error)
   * - Reference branches switched half a clock before the taps
     - At clock 61 the 156-unit branch turns off 25 ns before tap 3 leaves
       ical, and 78 uA flows into vr
     - serious
     - ref_en is registered on the falling edge, the edge on which the taps'
       latches move cal. Simulating it showed a larger effect of the same kind:
       a branch turned on from zero drew 0.35 pC from vr and kicked vbn, and one
       turned off pulled vbn down by 27 mV. The branches now run into a park
       node from reset on, are steered into ical one at a time, and are cut from
       vbn and vbnc before they stop
     - ``calibrate`` (largest movement of vr during calibration, trim codes of
       a run without mismatch within one code of each other)
   * - The rows of the extracted amplifier can pass on its schematic
     - Settling and phase margin are read from the schematic and pass while the
       drawn cell would miss
     - serious
     - ``loop`` and ``settle`` refuse a run whose amplifier is the schematic,
       and their rows stay pending until the layout is extracted
     - the post scripts of ``loop`` and ``settle`` (``scripts/ota_view.py``)

Review of the first landing
---------------------------

The landed netlists, benches, logic and sign-off set-up were read against the
plan of the remaining work. Each case below came with a failing case, and each
was fixed before the amplifier was drawn, because most of them change what the
whole-circuit runs simulate.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The controller does not elaborate in the flow's front end
     - ``yosys -p "read_slang rtl/dac_logic.sv"`` stops at both
       ``if (!rst_n || held)`` branches of the asynchronous ``always_ff``
     - serious
     - rst_n alone clears the registers, and while ``held`` they keep their
       reset values (same outputs, clock for clock)
     - ``make lint`` inside ``make test``; every whole-circuit bench reran on
       the new logic (done and first valid output unchanged at 62.8 cycles)
   * - CI time grows with the extracted amplifier
     - Magic gives each of the 383 drawn fingers its own device, and one
       ``calibrate`` at tt took 8.95 CPU-minutes against 5.60 on the
       schematic, 1.60 times as long
     - serious
     - The layout script extracts a flat copy of the cell, and
       ``layout/merge_fingers.py`` joins equal fingers in parallel into one
       device with m (30 MOS), keeping the capacitance and the junction areas;
       the cell's ``extracted`` key names that netlist, which must match the
       schematic
     - ``tests/test_merge_fingers.py``; LVS of the merged netlist in
       ``signoff/ota.toml``; CPU time of one ``calibrate`` on each view in the
       README
   * - The phase margin is judged on a copy of the feedback network by
       untested control-language code
     - A change to Cf in ``tia`` leaves the margin judged on the old network,
       and a wrapped phase or a missed crossing in the search reads as a margin
     - serious
     - ``tia`` has cms and cmi as ports, ``dac`` joins them, and the loop,
       settle and review benches instantiate that ``tia``; the search is in
       ``scripts/loop_post.py``
     - ``tests/test_loop_post.py`` (two-pole loops of known margin, a sign
       flip, no crossing, a truncated file); the trim decode, pair split and
       vr swing moved to ``scripts/calibrate_post.py`` with their tests
   * - din changes on the logic's clock edge
     - The whole-circuit decks changed din at the instant of the rising edge,
       so the sampled bit depended on event order in d_cosim
     - minor
     - din leaves its source 3 ns after the rising edge through 200 Ohm into
       20 fF, as a microcontroller's output register would
     - ``calibrate`` and ``stream`` at every corner
   * - The planted layout fault would not redraw the layout
     - A patch to the layout script changes nothing that is judged unless the
       fault's copy rebuilds the layout
     - minor
     - The fault's entry remakes the layout (``build = "make layout"``)
     - the fault caught by LVS in ``signoff/ota.toml``
   * - cal[5:0] passes the tap latch like d[5:0] with no hold constraint
     - A missed hold would move cal half a period early unseen
     - minor
     - The flow's SDC makes d and cal reach the taps at least 0.5 ns after
       the rising edge: the latch's requirement from ``tap_hold`` (at most
       0.151 ns, at ss_hot), taken as 0.2 ns, and 0.3 ns of margin
     - the flow's hold slack at its fast corner; the row ``tap_latch_hold``
       at every corner
   * - A first-order step in the model uses most of the 2% agreement
     - The largest cycle-to-cycle step is 31% of full scale, and a first-order
       fit misses a near-critically damped step by up to 1.4% of full scale
     - minor
     - The model's steps come from the TIA's block simulation, as tables for
       three step sizes, and the locked figure compares at the settled instants
     - the model bench at tt: 0.13% at the settled instants, 1.15% over the
       whole waveform
   * - A whole-circuit run stops with another mismatch draw
     - ``calibrate`` at ff_cold with seed 7, sample 5: "timestep too small"
       at 6.726 us, on the falling edge of d3
     - serious
     - The tap latch closed 1.2 ns before the data moved, so its hold was not
       the cause. The data lines had no wire load, and a kit buffer drove a
       bare gate with a 30 ps edge. They now carry 20 fF each, as does cal
     - ``calibrate`` at ff_cold with seed 7 and three other seeds (README)

Crossed corners and the drawn amplifier
---------------------------------------

Every short bench then ran once at seven crossed corners: ss at 1.08 V and
-40 C with bcs passives, ff at 1.08 V and 105 C with wcs passives, ff at
1.32 V and 105 C, and sf and fs at 1.08 V and -40 C and at 1.32 V and 105 C.
Before drawing, a copy of the amplifier with estimated wiring was run at the
four locked corners. The cases that failed:

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Settling without margin once the layout adds wiring
     - The copy with 15 to 45 fF of estimated wiring settled in 21.5 ns at
       ss_cold and 20.4 ns at ss_hot, against an aim of 20 ns. The first
       stage slewed for about 15 ns into 1.9 pF
     - minor
     - 1.5 pF Miller capacitors, 350 uA output loads with drivers a quarter
       wider (the falling output overshot with the old loads), 1.2 kOhm
       nulling resistors
     - ``settle`` and ``loop`` on the extracted amplifier at every locked and
       crossed corner: at most 18.4 ns, at least 67.8 degrees
   * - The folded cascode's PMOS cascodes leave saturation at low supply with
       fast devices
     - ff_hot_wcs with the resized amplifier: the cascodes had 0.10 V across
       them, the DC gain fell to 46 dB and the summing nodes split by 2.15 mV
       at full scale
     - serious
     - The top sources had 85 mV of spare Vds, so the device of the
       cascode bias that stands for them (xmcasp2) is 1.5 um wide instead of
       1 um, which lifts the cascodes' sources. The split is 1.48 mV
     - ``summing_node_split`` in ``signoff/crossed.toml`` at ff_hot_wcs and
       the sf and fs corners
   * - The drawn amplifier's floating resistor bodies
     - Magic gives every rppd body a node that only capacitors touch, and the
       whole-circuit runs with mismatch at ff_cold stopped at their operating
       point
     - serious
     - The merge script drops the capacitors of nodes that reach no device,
       because the kit's rppd model carries the body's capacitance
     - ``tests/test_merge_fingers.py``; ``calibrate`` at ff_cold with seeds
       7 to 10

Review of the specification's landing
-------------------------------------

With every locked row met, the benches, measurements, logic benches, model row
and flow were read again, slips were planted in scratch copies to see which
checks notice them, and the plan's noise and common-mode sections were
reviewed. The cases that a check passed although the circuit or the check was
broken, and their repairs:

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Start-up passed a dead bias
     - ``startup_post`` judged only when each line stopped moving. A record
       with every PMOS gate and the output common mode on the supply and every
       NMOS gate at 0 V read 0.09 us against 5 us
     - serious
     - The final levels are judged. Each gate line must end 0.2 V from the
       rail that turns its devices off and 0.1 V from the other (vbcasp ends
       0.16 V above ground at ss_hot), vr and vcm 0.2 V from both rails, the
       output common mode within 20 mV of vcm and the summing nodes within
       50 mV of vr. vbload is recorded, and a record shorter than the deck's
       10 us is refused
     - ``tests/test_startup_post.py`` with the dead-bias record, which fails
       once the level check is removed
   * - The summing nodes sit below vr
     - At the end of start-up the summing nodes are 20.4 mV (tt), 33.8 mV
       (ss_cold) and 32.9 mV (ff_cold) below vr and 1.1 mV at ss_hot, so a
       20 mV window fails the real design. At tt Rf carries about 72 uA a
       side, against the 63 uA of a quarter of the taps' current, so the
       input common-mode sinks (l=4u, against the l=8u reference) take less
       than their 0.75
     - minor
     - Open. The 50 mV window above holds the offset; the sinks' ratio to
       their reference is to be mended with the next change to the amplifier
     - ``startup``, ``tia_codes`` (``sum_shift_mv``)
   * - Tests blind to a sign and to a short stream
     - With ``np.max(np.abs(x))`` changed to ``np.max(x)`` in the tap error
       or the stream error every test still passed. ``stream_post`` accepted
       a record cut after 4 of its 40 bits and took the step as the last
       window of six ones
     - serious
     - Tests with a tap 3% low (error 2.087%) and with a negative stream
       error larger than the positive one, each in both orders. The stream
       deck sets the step's start and the step and stream lengths as
       parameters that its PWL uses and writes into its record, and
       ``stream_post`` finds the step from them and needs all 40 bits
     - ``tests/test_fir.py``, ``tests/test_stream_post.py``; each slip planted
       in a scratch copy fails three tests
   * - Figures computed in the control language without a test
     - Supply power, the amplifier's DC gain, the return ratios of ``loop``
       and every figure of tia_codes, oppoint, tap_cal, trim_sweep,
       comparator_offset, untrimmed, tap_ratio and the tap hold bisection
       came from ``meas`` and ``let`` in the decks
     - serious
     - The decks write data, and a post script for each bench prints its
       figures; the tap hold bisection still steers its runs in the deck and
       the post script judges every run again
     - ``tests/test_*_post.py``
   * - Ideal sources in place of the next stage
     - tap_hold held the summing node with a controlled source, and tap_cal,
       trim_sweep, tap_ratio and untrimmed held the summing nodes and ical
       with ideal sources. loop and settle lacked the wire loads of ``dac``,
       and settle drove six taps from one buffer
     - moderate
     - The taps drive ``tia`` with its bias and 2 pF a side, ical drives
       ``calpath``, currents are read through zero-volt sources. The wire
       loads of ``dac`` are one subcircuit, ``wires``, which ``dac`` and every
       bench that holds the amplifier instantiate. settle has a buffer a tap
     - settle 12.5 ns at tt and 17.9 ns at ss_cold (12.6 and 18.4 before);
       tap_cal 0.00012% (tt), tap hold 0.151 ns (ss_hot)
   * - The common-mode margin was read across a second, positive path
     - ``loop`` broke the common-mode loop at cms/cmi. The outputs' common
       mode also reaches the summing nodes through Rf, moves the input pair's
       tail and returns through the folding nodes, a positive loop of about
       +18 at tt that stays closed at that break. The return ratio there had
       an open-loop right-half-plane pole, and its crossing read 69.5 degrees
     - moderate
     - The CM sense's outer ends are ota ports, joined to fbp/fbn in ``tia``
       with Rf and Cf, so ``loop`` opens every path from the outputs at once
       and injects in phase for the common mode. The output loads have their
       own bias line, vbload. ``loop_post`` computes Tian's return ratio and
       refuses a loop that is not negative at the lowest frequency or whose
       1 + T circles the origin. A cascoded tail did not fit (76 mV of tail
       margin at ss_hot)
     - ``tests/test_loop_post.py`` (a bilateral loop of known return ratio,
       the right-half-plane pole, a loop whose 1 + T circles the origin);
       the row ``cm_step_overshoot`` at every corner
   * - The controller's bench passed a controller that never decides its
       last bit
     - With the comparison dropped for bit 0 the bench gave 0 failures of
       35,600, because a code within one of the nearest passed. Branches
       reset to off instead of parked passed too
     - moderate
     - Every code is checked against the exact search on the bench's own tap
       and branch currents, Cint and offset. ref_en (parked) and d (clear) are
       checked in reset and on the two edges after release. The reset test
       also runs on the routed netlist
     - ``logic`` (0 of 35,900); ``flow`` rows ``gate_level_bench`` and
       ``gate_level_reset``; ``tests/test_logic_benches.py`` plants the
       stuck last bit (151 failures) and four reset slips
   * - The model row could not see a wrong tap
     - An open tap 0 gave 1.75% at the settled instants, inside the 2% row
     - moderate
     - Six tap weights and an offset fitted by least squares over the same
       100 instants, transistors against model, in the row
       ``model_tap_weights`` (at most 0.25% of full scale)
     - ``model`` at tt: 0.019%; an open tap 0 in a scratch copy gives 3.29%
   * - The flow's hold constraint on the tap latches could vanish unseen
     - With the ``-min`` output delay of d and cal deleted, hold slack still
       read 0.130 ns
     - moderate
     - The flow's report fails when no hold path reaches d[*] and cal[*], and
       prints that path's slack and required time, held by the rows
       ``tap_hold_slack`` (at least 0) and ``tap_hold_required`` (at least
       0.5 ns)
     - ``flow``: 0.092 ns and 0.55 ns at the fast corner; the deleted line
       fails the bench in a scratch copy
   * - Stand-ins for the next stage in the model's block decks
     - The calibration deck held ical and the branches on controlled copies
       of vr, and the taps deck held the summing nodes on one
     - moderate
     - The taps drive ``tia`` with the bias and 2 pF, ical the calibration
       path with its comparator, currents are read through zero-volt sources,
       and Python computes the parameters from the decks' data
     - ``model``: parameters within 0.14% of the old ones, model agreement
       0.130% at tt
   * - The datasheet's 113.7 dB came from a noiseless model
     - The long record's SNDR has no device noise, no glitch and exact
       weights; Rf's thermal noise alone limits a -6 dBFS tone to about
       103 dB
     - moderate
     - The figure is labelled as quantization noise through a noiseless model,
       beside the noise bench's estimate
     - the datasheet's noise section
   * - The amplifier's flicker noise and vbp set the audio-band noise
     - ``noise`` at tt gave 47.8 uV rms in the band at 101010 and 54.7 uV at
       the full-scale codes (75 and 74 dB), 25 dB above a white-noise
       estimate
     - serious
     - The tap replica at 40 uA with twice the area (54.7 to 52.5 uV at full
       scale). An amplifier with the top sources, the CMFB sinks and their
       diodes 0.5 um long and the input pair at eight fingers a side reached
       79.8 dB drawn, but was taken back for an operating point that failed
       at a crossed corner. The goals are still open
     - ``noise`` rows ``dynamic_range`` and ``full_scale_snr`` at tt, open in
       ``signoff/pending``, and stretch rows at every corner
   * - CI took 79 minutes on another machine of the same kind
     - The 24 ``calibrate`` runs, four ``stream`` runs and the ``model`` bench,
       run a second time for its planted fault
     - serious
     - ngspice keeps trtol at 7 in the whole-circuit runs, where the logic's
       XSPICE bridges had dropped it to 1 (30% less CPU a run). The model's
       planted fault is a bias slip aimed at ``model_blocks``, a short model
       bench at code 16, in place of the whole ``model`` bench
     - the sign-off's total CPU time side by side: 298 CPU-minutes before,
       241 after (19% less, short of the aim of a third, because the benches
       that now drive the real next stage cost more); open

The reconstruction stage and the controller's clock gate
---------------------------------------------------------

The plan's second-order stage was reviewed before it was built, and the built
stage and the clock gate were read again against the rows. The faults and
their repairs:

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A non-inverting stage cannot take the swing
     - A unity-gain Sallen-Key's inputs swing 0.25 to 0.70 V at 1.08 V, and
       the amplifier's inputs would follow them
     - serious
     - A differential multiple-feedback stage, whose virtual grounds stay at
       vcm. The stage's noise budget is set by that topology: 200 pF and
       96 dB at its outputs
     - ``lpf_noise`` rows ``lpf_dynamic_range`` and ``lpf_own_noise`` at tt,
       open in ``signoff/pending``
   * - A class-A output breaks the power budget
     - With resistors near 1.5 kOhm the stage carries 173 uA peak a side, a
       class-A stage needs about 430 uA and the total reaches 2.60 mW. At
       ss_hot the transimpedance amplifier's low output already sinks about
       200 uA of its 350 uA
     - serious
     - A class-AB push-pull output, a network of 14.4 kOhm, the waveform mode
       made by switching capacitors and not resistors, the controller's clock
       stopped after calibration; ``settle``, ``loop``, ``oppoint`` and
       ``cm_step`` hold the stage on the amplifier's outputs, and every
       whole-circuit run holds ``dac_audio``
     - ``supply_power`` (core and stage, ``stream``), the goal
       ``total_power_mw`` with ``logic_power`` (``flow``), the locked
       amplifier rows at every corner
   * - No margin on the attenuation at 5 MHz
     - An ideal Butterworth at 500 kHz gives exactly 40 dB at 5 MHz, 37.2 dB
       with the RC product 15% low. The built stage then lost 2 to 6 dB more
       through the passive path past a slow amplifier
     - serious
     - The corner near 420 kHz, C1/C2 of 8 so that C1 shunts X harder, and a
       first stage with 67 to 76 dB of loop gain
     - ``lpf_attenuation_5m`` and ``lpf_attenuation_2m5`` at every corner
   * - The stage's CMFB had a second stable state
     - At ss_cold, with the inputs on vcm and the supply ramped, both outputs
       ended at 1.03 V with the pair cut off
     - serious
     - A start-up path from the tail to the pair's drains, off at tt and
       ff_cold and below 1 uA a side at the ss corners
     - ``startup`` judges the stage's output common mode within 20 mV of vcm
       at every locked and crossed corner
   * - The stage's own flicker noise
     - The first built stage gave 21.3 uV of its own in the band at tt
       (82.5 dB), its CMFB-driven loads and input pair leading
     - serious
     - The CMFB acts on the tail, where its noise is common-mode; the pair and
       loads were enlarged. 13.2 uV (86.6 dB) after five attempts; the
       network's resistors alone give 4.4 uV. Open
     - ``lpf_own_noise``, open in ``signoff/pending``
   * - A clock gate whose enable stays on would pass the controller's bench
     - Every calibration check holds with the controller clocked after done;
       only the flow's power shows it
     - moderate
     - The controller's bench counts edges of the gated clock after done, on
       the RTL and on the routed netlist
     - ``logic`` and ``flow`` (``gate_level_bench``); the planted fault
       ``clock_gate_open`` (50 failures)
   * - The waveform mode's corner spread
     - The kit's RC corners move the audio corner from 324 to 502 kHz, a ratio
       of 1.55, against the 1.6 to 2.5 MHz window of the waveform mode
     - minor
     - The waveform mode's always-in capacitors trimmed for a lower Q there
     - ``lpf_wide_corner`` at every corner (1.638 MHz at ss_hot, 2.496 MHz at
       ff_cold); the planted fault ``lpf_c2_split`` (0.673 MHz at tt)

Repairs of the measurements
---------------------------

Slips planted in scratch copies of the circuits and records showed measurements
that passed a broken circuit or a broken run. Each measurement now refuses the
case below, and a test holds a record of it.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 22 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise bench passed a dead amplifier
     - With the first stage's devices four times longer and wider, the
       outputs sit at 1.17 V, Rf gives 0.013 uV and the dynamic range read
       98.7 dB
     - serious
     - The bench records each code's output levels, vcm, Rf and the
       temperature. The outputs' common mode must lie within 20 mV of vcm and
       each output within 0.26 V of it, and Rf must give at least 0.9 of its
       two resistors' 4kTR (1.03 uV at tt)
     - ``tests/test_noise_post.py`` with the run at tt of
       ``tests/faults/ota_first_stage_4x.patch`` on the schematic and the
       run at tt on the extracted amplifier, both cut to Rf, the bias and
       the rest
   * - A stuck comparator passed ``calibrate_post``
     - Every code at 31, or every code at 0, keeps the taps' ratios, so the
       tap error read 0.13% and the notch 92 dB, and only the trim-range row
       failed
     - moderate
     - The 30 trim bits are the comparator's decisions (a kept trial bit is a
       low cmp). A run whose decisions are all the same is refused
     - ``tests/test_calibrate_post.py`` (all 31, all 0, and codes with a
       single differing decision)
   * - A stream sampled half a clock early passed
     - An output that settles with a 6 ns time constant reads 0.009% on time
       and 0.57% half a clock early, both inside the 1% row
     - moderate
     - ``stream_post`` refuses a record whose output moves by more than 0.1%
       of full scale in the 5 ns before its sampling instants. The output
       moved by 0.0017% at tt and 0.0024% at ss_cold (``signoff sim
       signoff/dac.toml stream``, extracted amplifier)
     - ``tests/test_stream_post.py`` (the 6 ns output on time, with the
       instant moved half a clock early, and with the clock recorded half a
       clock ahead)
   * - The common-mode current step was judged where Rf hides the outputs
     - 10 uA into both summing nodes moves them by 14 to 17 mV through Rf,
       while each output kicks by 1.5 to 2.1 mV and creeps by 0.2 to 0.5 mV
       over the four corners, which the summing nodes' overshoot never shows
     - moderate
     - ``cm_step`` records both outputs. Each output's overshoot on the vcm
       step and its kick and creep on the current step, in % of the summing
       nodes' step, join the worst figure. The row stays met: 10.9% at tt and
       at most 11.9% (ss_hot) over the four corners, against 8.1% before
       (``signoff sim signoff/dac.toml cm_step``, extracted amplifier)
     - ``tests/test_cm_step_post.py`` (a kick and a creep on the outputs
       alone, each side and edge, and an output ringing on the vcm step)
   * - A loop with an open-loop right-half-plane pole read 176 degrees
     - T = 2000 / ((1 - s/2pi 10 kHz) (1 + s/2pi 1 kHz) (1 + s/2pi 200 MHz)^2)
       is positive at DC and 1 + T never circles the origin, yet the closed
       loop has a pole near 146 kHz in the right half plane
     - serious
     - ``loop_post`` (and ``lpf_loop_post``, which shares it) computes the
       minimum-phase phase from the magnitude by Bode's gain-phase relation
       and refuses a loop whose phase misses it by more than 10 degrees
       anywhere from 316 Hz to a decade below crossover. At the four corners
       ``loop`` (extracted amplifier) keeps within 0.8 degrees and
       ``lpf_loop`` (the stage's schematic) within 2.7
     - ``tests/test_loop_post.py`` (the loop above, the same magnitude with a
       stable pole, a delay, known minimum-phase loops)
   * - No estimate of the noise of a chopped amplifier
     - ``.noise`` has no periodic analysis, so a chopped device would keep its
       static flicker noise in the band
     - minor
     - ``noise_post`` fits each chopped device's density as A/f + B in the
       band and takes (8/pi^2) times the sum of S(n fchop)/n^2 over odd n
       (B + 0.85 A/fchop) in its place. The bench names the chopped devices
       and the chopping frequency, none yet, and the figures are unchanged
       (75.40 dB at tt, extracted amplifier)
     - ``tests/test_chopping.py`` (the closed form, a device outside the
       choppers, garbled spectra), ``tests/test_noise_post.py``
   * - A clone under a path with capitals ran the model bench without logic
     - ngspice lowers the case of d_cosim's sim_args, so the model bench's
       whole-circuit run found no logic under such a path and ran its whole
       transient idle, with only a warning in its log
     - moderate
     - The model bench copies the logic's build into its run folder and names
       it there without a path, as the sign-off's own whole-circuit runs
       already do, and fails at once when the build is missing
     - ``tests/test_cosim_path.py`` (a few clocks of the logic in d_cosim from
       a folder with capitals, in about a second)
   * - The extracted amplifier closes part of the common-mode loop past
       its break
     - The extraction gives 1.48 fF from each of outp and outn to cms
       inside the cell (C15, C16), which the break at fbp/fbn cannot open
     - minor
     - Open, because moving them is a layout change. With both capacitors
       moved to senp and senn in a scratch copy of the extracted netlist, the
       common-mode margin read 0.6 to 1.0 degree lower (76.3 against
       77.1 degrees at tt, 72.4 against 73.4 at ff_cold), so the row's figures
       are that much high
     - ``cmfb_phase_margin``, 17 degrees above its limit at the worst corner
   * - A mismatch draw stopped the simulator at ff_cold
     - Before the stage, the fourth draw of seed 13 stopped 4.45 us into
       calibration with "timestep too small", at a falling edge of a held
       clock, where the comparator regenerates on a trial that the logic
       never reads while taps 2 and 3 switch sides. Newton failed at every
       step size, and ngspice named no node
     - moderate
     - Open at its cause. Not reproduced with the stage on the outputs:
       ``signoff sim signoff/dac.toml calibrate --seed 13 --corner ff_cold``
       runs all five draws (tap error 0.26 to 0.99%, notch 52.7 to 87.0 dB),
       and seeds 14 and 15 run through. On the tree before the stage, 1 fF
       on the comparator's or the latches' internal nodes, a restarted
       integration or ngspice's own trtol each let the draw through, so no
       node lacks capacitance. A comparator that is not strobed in the held
       clock would remove the coincidence, and is not built
     - the five draws of seed 13 at ff_cold (a run of about 2,650 CPU-s,
       kept out of CI)
   * - The stage oscillated at both ends of its load
     - 1 pF a pin at every corner, 10 kOhm with 20 pF at ff_cold
     - serious
     - Boosters at 26 uA, cdd doubled, output snubbers
     - ``lpf_ring``, ``lpf_loop`` at both load ends on 1000 points a decade
