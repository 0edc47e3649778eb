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
