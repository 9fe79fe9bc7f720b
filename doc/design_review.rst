Design review
=============

The plan of the receiver was reviewed before any circuit was drawn. The
reviewers had the specification and the plan only, and worked concrete cases
through it by reading and arithmetic. Six faults were shown and all six were
fixed in the plan before design started. No requirement was eased.

The table keeps each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``rf_in`` sits at 0 V and the series match inductor reaches the
       injection gate with no DC block. The termination pulls the gate to
       about 1 mV, the injection device is off and no current is injected,
       while S11 still passes.
     - high
     - A series MIM of a few picofarads inside ``inj`` blocks DC ahead of the
       gate. The termination returns to the bias diode, which a MIM holds at
       RF ground.
     - The ``ook`` bench, which prints the injection device's operating
       current as ``inj_ua`` at every corner.
   * - R2
     - At ff_hot rhigh is 25% low from the process and another 12.6% low
       from its temperature coefficient over 58 K, and the MIM is 10% low.
       Two coupling networks set at 4 kHz move to 10.5 kHz together and
       ``baseband_lower_corner`` fails.
     - high
     - Each coupling network sits at or below 3 kHz at typical, which gives
       7.9 kHz at ff_hot.
     - The ``bb`` bench at ff_hot.
   * - R3
     - A tank of loop gain 0.9 rings for 14 ns after its kick. ``tune`` reads
       it as covered, ``startup`` finds 90% of a noise floor, and in ``ook``
       the injection alone moves the detector. Every row passes with no
       oscillation.
     - high
     - A least amplitude A_min of 0.08 V single-ended. ``tune`` counts a
       point only where it sustains, ``startup`` runs from rest at the
       lowest loop gain and prints the run length as t90 below A_min, and
       ``ook`` fails below A_min in space.
     - The ``tune``, ``startup`` and ``ook`` benches, and the measurement
       test ``test_decaying_ring_does_not_count``.
   * - R4
     - With ``en`` low the baseband gates drift through rhigh, and the
       oscillator's start lifts ``det_out`` by tens of millivolts. The
       coupling networks need 0.2 to 0.3 ms to recover, so a 160 us
       signature is lost in every short listen window.
     - medium
     - A ``settle`` pin closes switches across the rhigh bias resistors for
       the first 3 us after ``en``. The listen window opens after it falls.
     - The settling run ``make -j3 settle``, whose result is in the verification document,
       and the ``startup`` bench, which takes ``en`` and ``settle`` from the
       duty-cycle logic at every corner. The ``logic`` bench checks that
       ``listen`` opens only after ``settle`` falls (case
       ``outside_listen_stays``).
   * - R5
     - The MIM is 87% of the tank at the lowest code, so the fast corner
       lifts that code by 4.7% and leaves 2.400 to 2.405 GHz uncovered at
       ff_hot.
     - medium
     - The lowest code sits at 2.28 GHz at typical and the highest at
       2.60 GHz, with an LSB of about 9.4 fF.
     - The ``tune`` bench at ss_cold and ff_hot, which prints the band edges
       it reached.
   * - R6
     - The CPU budget left out corners, mismatch samples and fault reruns.
       Multiplied out it is about 90 CPU-minutes, so a serial CI takes 90
       minutes against the 30-minute aim.
     - medium
     - The budget is kept in CPU-minutes, and signoff runs benches, corners
       and samples side by side on every core. The slip that moves a model
       figure is aimed at a typical-only row.
     - The CI wall time recorded in the README.

Review of the drawn core, model and logic
-----------------------------------------

The plan's sections on the drawn core, the model, the logic and the flow
were reviewed after the first whole receiver ran at every corner, by
reading and arithmetic against the specification and the built receiver.
Five faults were shown and fixed in the plan. The first receiver's
waveforms showed a sixth, R12. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - ``inj`` drives ``outp`` alone, so only half of the current into
       ``outp`` is differential. A model that takes the whole current doubles
       the amplitude step and the lock range, and reads the swing 6 dB high
       against the 2 dB limit.
     - high
     - G_inj is (i_outp - i_outn) / (2 E) with both ``inj`` outputs at the
       tank's DC voltage, and A, R and I1 are all differential.
     - ``model_agreement`` at tt, and the ``model`` bench, which prints
       ``g_inj_us`` and ``lock_range_mhz`` beside the transistor and model
       amplitude steps (``amp_step_transistor_mv``, ``amp_step_model_mv``).
   * - R8
     - The band edges keep about 42 and 47 MHz at ss_cold and ff_hot, about
       17 fF of differential tank capacitance. A generous wiring allowance
       for the drawn core fails the tuning coverage at ss_cold.
     - medium
     - The drawn core adds at most 9 fF, and after the first extraction the
       fixed MIM is resized so that each band edge keeps at least 20 MHz.
     - The ``core_tank`` bench prints what the core adds (``added_ff``). It
       is 46 fF, over the 9 fF budget, so the fixed MIM was cut and the bank
       unit widened (``doc/failures.rst``). The rows ``band_top_margin`` at
       ss_cold and ``band_bottom_margin`` at ff_hot, on ``tune`` and
       ``core_tune``, hold the 20 MHz on the extracted core.
   * - R9
     - A model bench run at every corner, plus DRC, LVS, extraction, the
       core's own bench and the logic flow, pushes CI past its 30-minute aim.
     - medium
     - The model bench's rows are set at tt only, the budget is kept from
       recorded run times, and each new bench is timed once on the extracted
       core.
     - The CI wall and CPU time recorded in the README. The
       ``model`` bench's rows are at tt only, so signoff runs it once. The
       extracted core is simulated with merged fingers, because one
       instance a finger made every run about five times slower.
   * - R10
     - With ``en`` from the duty-cycle logic, ``en`` rises 0.3 to 1.9 us after
       the start, while the start-up post script measured t90 from a fixed
       10 ns.
     - medium
     - The logic comes out of reset in its on-phase, and t90 is measured from
       the saved ``en`` edge over a run that lasts 2.5 us past it.
     - The ``startup`` bench at tt, ss_cold and ff_hot, with ``en`` and
       ``settle`` from ``wake_ctrl`` in ``d_cosim``. Its post script takes
       the enable edge from the saved ``en`` crossing vdd/2.
   * - R11
     - The model is fitted on the slipped blocks, so a circuit slip seen by a
       block run moves the model with it and ``model_agreement`` does not
       fail.
     - medium
     - The model-moving slip is aimed at ``swing_typical``: the 2 pF
       DC-blocking MIM of ``inj`` a thousand times too small.
     - The ``[[fault]]`` entry ``tests/faults/inj_dc_block_small.patch``,
       which must fail ``swing_typical``. The ``model`` bench run on the
       patched copy is recorded in ``doc/failures.rst``.
   * - R12
     - With ``en`` low ``det_out`` floats to about 0.8 V and the 4 uA tail
       pulls it down through about 15 pF. At ss_cold it was still 12 mV high
       2 us after ``en``, which the baseband multiplies by 30 when ``settle``
       falls.
     - medium
     - A one-shot in ``bias`` pulls ``det_out`` under its level at each
       rising edge of ``en``, so the detector settles from below with its
       full gain.
     - The settling run ``make -j3 settle`` at tt, ss_cold and ff_hot on the
       extracted core, whose results are in the verification document.

Review of the drawn core, model and logic as built
--------------------------------------------------

The built receiver was read against the specification and the plan, with
its waveforms at ff_hot, after both configurations first ended SIGNOFF PASS.
Seven findings were made. R15 and R16 concern the drawn core and come with
its redraw in the drawn macro, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At each falling edge of ``en`` the one-shot's MIM drove its node to
       about -vdd, so its discharge switch held -1.88 V from gate to drain
       at ff_hot. With a 100 ns ``en`` edge the pulse never turned the switch
       on.
     - high
     - The one-shot is made from ``en`` and a delayed copy of it through
       logic gates, so no node goes below ground and the pulse does not
       depend on the edge rate.
     - The row ``device_voltage_enable`` at every corner, from ``en``
       rising to 0.3 us after it falls, and ``make settle`` with a 100 ns
       ``en`` edge at ss_cold and ff_hot.
   * - R14
     - The tank reaches about 1.39 V at ff_hot, so a varactor at ``vtune``
       0 held about 1.39 V across its oxide.
     - medium
     - ``vtune`` is kept at 0.2 V or above; the tune benches sweep from
       there to vdd.
     - The row ``device_voltage_tuning`` at code 0 and the lowest ``vtune``
       at every corner, and the coverage rows over that range.
   * - R15
     - The bank code lines couple to ``outp``'s bank plates alone, which
       unbalances the tank nodes by 5.6 fF.
     - medium
     - Code lines along the axis, or both plates shielded alike.
     - Not built yet: the drawn macro.
   * - R16
     - Single-cut via stacks carry the tail current, and no resistance,
       electromigration or antenna check was run; the band margin left is
       about what a real coil's tolerance takes.
     - medium
     - Via arrays, the antenna deck, and a row of tuning coverage with the
       coil's L moved by 5% either way.
     - Not built yet: the drawn macro.
   * - R17
     - The OOK bench ends ``settle`` at 0.4 us, so the datasheet's ``bb_out``
       plots and output range came from a state that operation never has.
     - low
     - The datasheet's ``bb_out`` range comes from the model, which starts
       from its settled operating point, and the transistor plot of space
       and mark shows the tank and ``det_out`` only.
     - ``datasheet/build.py`` and the datasheet's plots, each named by its
       run.
   * - R18
     - The noise figure was said to err high, though the direction of its
       error is not known, and the off current left out the clamp that sank
       the reference.
     - low
     - The noise figure is described as the specification's estimate with
       what it leaves out, and the off current counts everything that
       flows.
     - The ``off`` bench's ``off_uw`` at every corner and the verification
       document.
   * - R24
     - Below about -50 dBm the lock range is narrower than the OOK bench's
       carrier offset, so a short window reads a beat as a swing.
     - high
     - Sensitivity is taken with the carrier on the settled frequency and a
       mark of at least one chip. Frequency calibration follows in the plan.
     - The model bench's ``sensitivity_dbm`` with the row
       ``sensitivity_kept``, and ``make model-check``, whose run after the
       power cut put its carrier off the transistors' frequency, so the
       transistors have not yet confirmed the figure (model document). The
       calibration is not built yet.

Review of the plan beyond the specification
-------------------------------------------

The plan's section on the power cut, the device voltages, the slicer, the
sniff mode and the drawn macro was read against the specification and the
built receiver, by reading and arithmetic. Five findings were made. R19 and
R20 concern the slicer and the sniff mode, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - ``bb_out`` still moves by several millivolts after ``settle`` falls,
       so a slicer average released with it fires ``sense`` with no carrier.
     - high
     - The average follows ``bb_out`` for a few cycles after ``settle``
       falls.
     - Not built yet: the slicer.
   * - R20
     - A preamble already on air when ``settle`` falls references the
       average to that chip, and a one-sided ``sense`` misses weak windows.
     - high
     - A two-sided ``sense`` counted over at least two samples.
     - Not built yet: the slicer and the sniff mode.
   * - R21
     - The power budget left too little current for the branches that slew
       the injection gate's and the first coupling MIM's charge after
       ``en``.
     - medium
     - About 45 uA of reference, fold and branches, each branch that slews a
       MIM at least 1 uA, and the bias settled within 0.5 us of ``en``.
     - The row ``supply_power_cut``, the OOK bench's current of each
       branch, the ``bb`` bench's ``bias_settle_us`` (the bias within 2% of
       its currents after ``en``, the reference's turn-on included) at every
       corner, and ``make settle``.
   * - R22
     - With ``en`` low a clamp sank the 10 uA reference, and removing it
       let the benches' ideal source drive the pin above vdd.
     - high
     - The benches feed ``iref`` from a PMOS mirror gated by ``en``, the
       clamp is gone, and the off current counts everything drawn from
       ``vdd`` and the reference.
     - The ``off`` bench at every corner. The sniff mode's average power
       is not built yet.
   * - R23
     - A gate-voltage row with gate to bulk fails by construction at ff_hot,
       because the tank devices' gates sit on the tank over a grounded bulk.
     - medium
     - The rows bound the magnitudes of Vgs, Vgd and Vds of every device of the core and
       ``bias``.
     - The rows ``device_voltage_enable`` and ``device_voltage_tuning``.

Review of the frequency calibration in the plan
-----------------------------------------------

The plan's subsection on frequency calibration was read against the
specification, the built tank and the other new sections. Five findings
were made, R25 to R29, on the divider, the counter, the DAC and the
calibration logic. None of these parts is built yet, so each stands as not
built until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Item
     - Failing case
     - Severity
     - Covered by
   * - R25
     - The divider's buffer loads the tank only while counting, which moves
       f0 by 2 to 3 MHz when ``cal`` falls.
     - high
     - Not built yet: the divider.
   * - R26
     - A 1.6 MHz logic cannot count the prescaler's edges or time the gate
       closely enough.
     - high
     - Not built yet: the counter.
   * - R27
     - The accuracy budget left out the crystal's temperature curve, the
       DAC's real step and supply pushing.
     - high
     - Not built yet: the DAC and the calibration bench.
   * - R28
     - A carrier on air during calibration locks the oscillator and every
       count near the target reads the target.
     - high
     - Not built yet: the calibration logic.
   * - R29
     - Calibration gates and a DAC string left on add several microwatts
       to the sniff average and blank windows.
     - medium
     - Not built yet: the calibration and the sniff mode.

Review of the receiver after the power cut
------------------------------------------

The receiver after the power cut was read against the plan's sections on
the slicer, the sniff mode and the frequency calibration, with its
waveforms, before any of those parts was built. Five findings were made,
R30 to R34. A second reading of the plan's answers added R35 to R38, and
a reading of the datasheet's advice on tuning and slicing added R39.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - ``det_out`` follows vdd through the coil's centre tap, and the first
       baseband stage, referred to vss, amplified it as signal: vdd reached
       ``bb_out`` 28 times, against 35.6 times from ``det_out``.
     - high
     - Each baseband stage is referred to the rail of the stage before it.
       The first is a pair against a replica of the detector, with a mirror
       load on vdd, and the second a PMOS stage with its load on vss.
     - The row ``supply_rejection`` of the ``supply`` bench at every
       corner, which is not met with the tank running (``signoff/pending``
       gives the best figure), and ``make settle`` on a supply of 2 ohm and
       1 uF.
   * - R31
     - The tank's amplitude follows the tail current, whose noise the
       specification's ``.noise`` figure cannot see because the tank is at
       rest at the operating point.
     - medium
     - The term is measured and added to the specification's figure as
       ``noise_total_mv``, and held to half of that figure.
     - The ``supply`` bench's ``am_noise_mv`` and ``noise_total_mv`` at
       every corner with the row ``tail_noise``, which is not met
       (``signoff/pending``), and the model bench's
       ``sensitivity_total_dbm``.
   * - R32
     - A sniff window of 8 us misses most preambles on air, because
       ``bb_out`` leaves the slicer's average only at a transition.
     - high
     - The window holds the hold after ``settle``, half a bit, the pull-in
       and two samples.
     - Not built yet: the slicer and the sniff mode.
   * - R33
     - The listening power was read over a mark that cuts the second stage
       off, and left no room for the slicer, the DAC string and the
       divider's buffer.
     - medium
     - The receiver listens at no more than 0.57 mW at tt with no carrier.
     - The row ``idle_power`` of the ``ook`` bench at tt.
   * - R34
     - The free-running frequency rises by about 1.2 MHz over the first
       0.6 us after ``en``, so a carrier or a count taken earlier misses
       the channel.
     - high
     - ``make model-check`` takes its carrier from the receiver's own
       frequency over 0.6 to 1.0 us after ``en``. The calibration counts
       from at least 1 us after ``en``.
     - The record of ``make model-check`` (model document). The
       calibration is not built yet.
   * - R35
     - A second stage with its load on vdd leaves ``bb_out`` following vdd
       by 0.95, and an ``.ac`` with the tank at rest misses the path from
       vdd through the tail to the amplitude.
     - high
     - The second stage is a PMOS stage with its load on vss, and the
       figure takes the worse of the ``.ac`` and a supply pulse with the
       tank running.
     - As R30.
   * - R36
     - A gate-bus filter large enough for the tail's noise settles too
       slowly for a short ``settle``.
     - high
     - Lower the noise at its source, or size the filter's diode and
       capacitor together.
     - The row ``tail_noise``. The failures document gives the attempts
       and why the core's own tail diode keeps the term over the limit.
   * - R37
     - The pull-in at -60 dBm takes up to about 2 us from an unlucky
       carrier phase, and the model keeps the phase through a space.
     - high
     - A window of 11 to 13 us, and a seeded carrier phase in the model.
     - Not built yet: the sniff mode and the model's phase.
   * - R38
     - At ff_hot the sniff average exceeds 10 uW at a period of 1 ms.
     - high
     - A short ``settle``, the tail's leakage cut, and the fast clock
       stopped between windows.
     - Not built yet: the sniff mode. ``make settle`` has no run of the
       current baseband with the tank running yet. With the tank held still,
       ``make settle-still`` finds that 3.125 us holds at tt and ff_hot but
       not at ss_cold, and 1.25 us at none (verification document,
       Settling from enable).
   * - R39
     - Tuned once, or sliced near 0.6 V, the receiver loses its lock or
       misplaces its threshold as the corner moves.
     - medium
     - The datasheet asks for retuning when temperature or supply move, and
       for slicing against the running mean.
     - Datasheet, Operation.
