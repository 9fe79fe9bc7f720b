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
     - The settling run ``make settle``, whose result is in the README. The
       logic bench, which will drive ``settle`` from the duty-cycle logic, is
       not built yet.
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
