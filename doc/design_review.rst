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
     - The settling run ``make -j3 settle``, whose result is in the README,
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
     - The CI wall time and the slowest runs recorded in the README. The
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
       extracted core, whose results are in the README.
