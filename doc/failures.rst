Design failures
===============

Each failure met while the receiver was designed is kept here with its cause
and its fix, so that you do not meet it again.

Baseband and bias
-----------------

Settle switch open at ss_cold
   With the stage gates biased near 0.39 V, a 2 um settle switch with its
   gate at 0.9 V hardly conducted at ss_cold, and the gates stayed about
   40 mV away from their bias. The stage devices were widened so the gate
   bias fell to 0.26 V at typical, and the switch was made 4 um wide.

Baseband stage drew 121 uA from a 1:20 mirror
   The stage drain sits 0.3 V above its diode, so drain-induced barrier
   lowering lifted the copied current. The diode was widened to 7.4 um
   against 20 fingers of 6.4 um, which gives 100 uA at typical.

Mirror ratio lost when the stage was widened
   The stage was widened without its diode, so the ratio became 1:32 and the
   stage drew 163 uA. The operating-point check caught it, and the diode was
   scaled with the stage.

Slow power-up of the second coupling network
   Each coupling MIM is charged by only the 5 uA branch, so a 10 pF second
   MIM took long to reach its bias. The second MIM was cut to 5 pF, with
   rhigh raised to keep its corner at 3 kHz.

Second stage gate left high at ss_cold after the power cut
   When the stages were cut to 17 uA on 2 uA diodes, the settle switches were
   first narrowed to 2 um, and then to 1 um, to shrink their kick on opening.
   In a transient of the baseband test chain started with every node at
   0 V, the second gate at ss_cold still stood 50 mV or more above its bias
   when ``settle`` fell 3.1 us after ``en``, and ``bb_out`` sat under 0.08 V.
   As the first stage turns on, its drain rises by about 0.5 V and lifts the
   second gate through its MIM, and the switch must carry that charge with
   its gate at 0.9 V and its source at 0.34 V, barely on. The 4 um switches
   of the old stages settled the gate but, with the higher gain, moved
   ``bb_out`` by about 10 mV on opening. The first switch is now 5 um and the
   second 15 um. The second switch's kick on its gate offsets the first
   switch's kick after the first stage's gain.

Coupling MIMs too large for the 2 uA diode branches
   With the 10 pF and 5 pF coupling MIMs kept, the settling bench of the
   whole receiver at tt left ``bb_out`` at 0.67 V instead of its quiescent
   0.57 V after ``settle`` fell, and at ss_cold ``det_out`` was still 16 mV
   from its final level at that edge. With ``en`` low, ``det_out`` floats up
   and the first stage's drain sits at vdd, so after ``en`` each MIM must
   change its voltage by 0.4 to 0.75 V, and only its diode branch can carry
   that charge: 10 pF at 2 uA takes 2 to 3.5 us, against 1.4 us at the old
   5 uA. The earlier chain transient had hidden this because it started with
   every node at 0 V. The MIMs were cut to 4 pF and 2 pF, keeping the ratio
   of capacitance to branch current of the old design, and the rhigh
   resistors were lengthened 2.5 times to keep the lower corners. The loads
   were raised to 28 kohm to win back the gain lost to the gate capacitance.

First coupling MIM too small for the sensitivity
   With the 4 pF first coupling MIM the model bench's sensitivity came out
   at -68.1 dBm, 1.6 dB worse than before the cut. The rhigh resistor's
   noise on that MIM, kT/C at the first gate, is most of the baseband's
   input noise from 1 kHz to 1 MHz. The first MIM is back at 10 pF with its
   7.3 Mohm resistor, and its diode branch takes 4 uA instead of 2 uA, so it
   still slews the MIM while ``settle`` is high. The tail branch went from
   18 to 17 uA to keep the supply power under 0.60 mW.

.noise aborted by a save list
   A ``save`` list placed before ``.noise`` stops ngspice with "no data saved
   for Noise analysis". The ``save`` now comes only before the transient.

One-shot that drove its node below ground
   The one-shot coupled ``en`` through a 0.3 pF MIM onto the switch gate,
   held at 0 V by an rhigh. At each falling edge the MIM drove the gate to
   about -vdd, so the switch held -1.88 V from gate to drain at ff_hot, and
   with a 100 ns ``en`` edge the pulse peaked at 0.23 V and never turned the
   switch on. The pulse now comes from LV gates: a NOR of inverted ``en``
   and ``en`` delayed through 100 kohm and 0.3 pF. It lasts 15 to 50 ns over
   the corners for any ``en`` edge from 0.2 to 100 ns, and no node of
   ``bias`` leaves the rails.

Logic one-shot with the old 2 um switch
   The logic pulse holds the switch gate at vdd for its whole length, where
   the MIM's pulse decayed. With the 2 um switch kept, ``det_out`` fell to
   0.30 V at tt, and the first coupling MIM carried the drop onto ``ib1``,
   whose diode is still off at that moment. ``ib1`` reached -0.57 V, and
   ``Mbb1`` held 1.57 V from drain to source. The switch is now 0.5 um wide
   and 0.5 um long.

Switch too weak at ff_hot
   A switch 0.5 um wide and 1 um long kept ``ib1`` above -0.13 V, but the
   15 ns pulse at ff_hot left ``det_out`` at 0.843 V against a level of
   0.832 V, so the detector still approached from above. The 0.5 um long
   switch takes ``det_out`` to 0.774 V there and ``ib1`` to -0.21 V, which
   keeps ``Mbb1`` at 1.31 V.

Receiver current slow to stop after en falls
   With ``en`` low the branch outputs of ``bias`` were left to the blocks'
   diodes, which discharge their nodes ever more slowly, so the injection
   device and the tail kept drawing 18 uA 1 us after ``en`` fell at tt and
   1.4 uA after 50 us. ``bias`` now ties each output to vss with ``en`` low:
   the receiver then draws 4.3 uA after 1 us and 0.6 uA after 50 us at tt.

First baseband stage kept on after en falls
   The current that remained was traced, device by device, in a transient
   with ``en`` falling. When the detector turns off, ``det_out`` rises by
   about 0.15 V and lifts the first stage gate through its coupling MIM, and
   the gate then decays through its rhigh resistor for about 100 us. Before
   the cut the first stage drew 225 uA 20 us after ``en`` fell at tt. The
   baseband now has an ``en`` input and holds both stage gates at ``vss``
   while it is low. What remains at ff_hot is the leakage of the core's tail
   mirror, 1.5 uA with its gate at ``vss``, and of the two stages.

Gate switches that leaked the baseband's bias away at ff_hot
   The switches that hold the stage gates while ``en`` is low were first
   returned to ``vss``. At ff_hot each leaked a few nanoamperes with its gate
   off, which through the 7.3 and 27 Mohm bias resistors pulled the gates
   30 and 80 mV under their diodes and cut the gain from 29 to 19 dB. They
   now return to ``ib1`` and ``ib2``, which ``bias`` ties to ``vss`` while
   ``en`` is low, so they hold no voltage while ``en`` is high.

Baseband bias dragged below ground at ff_hot
   The row ``device_voltage_enable`` found ``Mbb1`` at 1.320 V from drain to
   source at ff_hot, just over its limit. While the one-shot pulls
   ``det_out`` down at the rising edge of ``en``, the first coupling MIM
   drags the first gate and, through the settle switch, ``ib1`` below
   ground. ``bias`` now also holds ``ib1`` and ``ib2`` at ``vss`` for as
   long as the one-shot's pulse lasts, with a 4 um switch on each.

First stage's tail in triode at ff_hot
   The replica-referenced first stage first took its tail from a single
   diode, with the input gates on that diode. The tail's drain then sat one
   input Vgs under its gate, under its saturation voltage, and its current
   followed the common mode of the inputs, which carry 0.9 of vdd: the
   supply reached ``bb_out`` at 14 dB under the signal. A level device at
   the input pair's current density now stacks on the tail diode, so the
   tail's drain sits at its own Vgs. A wide tail unit still fell into
   triode at ff_hot, where its Vgs was 0.1 V; the unit is 6 um by 8 um.

Supply reaching the second gate through its resistor's plate
   With the second stage on vdd, ``bb_out`` still followed vdd by 0.6 at
   100 kHz. The 27 Mohm rhigh that biases the second gate has about 0.5 pF
   of distributed plate capacitance to its body, which was vss, so the gate
   lagged vdd by 20% from a few kHz up. That resistor and the first stage's
   bridge resistor now lie over an n-well on vdd, the rail their nodes
   follow.

Bias currents that follow vdd
   The bias's branch currents rise by about 30% per volt of vdd at tt (ib1
   by 1.1 uA/V at DC, 1.8 uA/V at 1 kHz). With the first stage's load a
   resistor on each side, that common-mode current moved the first drain
   with vdd, and the second stage amplified it. The first stage's load is
   now a PMOS mirror with a bridge resistor for the gain, so a change of
   the tail current moves the output only by its share of the load diode's
   Vsg, and the second stage mirrors the load diode.

Replica-referenced first stage over its noise budget
   The first cut of the differential first stage, with 1 um input devices
   and load mirror, gave 39.5 uV at ``det_out`` against the 35.0 uV of the
   common-source stage, mostly flicker noise under 100 kHz. The replica
   detector adds its own pair and tail noise, and a differential stage has
   twice the devices. The input pair, the load mirror and the second stage
   were made 2 um long at the same W/L, and the first bias resistors were
   raised to 40 Mohm, which puts most of the two coupling networks' kT/C
   noise under 1 kHz: 34.9 uV at tt.

Supply step through the oscillation amplitude
   With the tank oscillating, a step of vdd moves ``det_out`` by about 1.01
   of the step and the replica by 0.90, so ``bb_out`` follows vdd far more
   than the ``.ac`` with the tank at rest shows. The current-limited tank's
   amplitude follows the tail current, and the tail current follows vdd.
   The row ``supply_rejection`` stays unmet after three attempts.

   The first attempt, the replica-referenced first stage with a resistor
   load on each side, gave about 14 dB, because the bias's common-mode
   current moved the first drain (see Bias currents that follow vdd). The
   second, the baseband as built with a mirror load, gives 42.9 dB in the
   ``.ac`` and 23.1 dB with the tank running at tt (15.6 dB at ff_hot), in
   ``supply`` runs on revision 546939c. The third was tried in a deck of ``bias`` alone, its
   branches sunk into fixed voltages with vdd moved by 10 mV. The tail
   branch rises by 25% per volt as built, 16% per volt with a cascode on
   the fold, and 9.6% per volt with cascodes on both the fold and the tail
   branch. The drawn core, fed from an ideal tail branch, raises its own
   tail current by 52% per volt at rest, because its tail device, 0.5 um
   long, has its drain on the pair's common source, which follows vdd.
   With the bias's share removed, the amplitude path still leaves about
   28 dB. The fix is in the core's redraw, with a longer or cascoded tail
   device, and the bias's cascodes should come with it.

First stage not up after a 1.25 us settle
   In a run from ``en`` rising with ``settle`` falling 1.25 us later, the
   first gates stood near 0.09 V against their 0.52 V bias, and ``bb_out``
   at 0 V. Both first gates sit near 0.5 V, so that the first stage's tail
   stays saturated, and both 10 pF MIMs must charge from ib1's 4 uA, with
   the detector's and the replica's 4 uA tails taking the charge on the far
   plates. The gates were held at vss while ``en`` was low, and the settle
   switches, closed from ``en`` rising, let the one-shot that holds ib1 at
   vss drain them again. The gates are now held at their inputs while
   ``en`` is low, the settle switches close about 80 ns after ``en``, and
   they are 1 um wide. With the tank held off, the gates then come within
   20 mV of their bias at tt and ff_hot by the end of a 1.25 us settle, but
   stay 80 mV under it at ss_cold. With the tank oscillating at tt,
   ``det_out`` still rises by 13 mV after ``settle`` falls, which the
   replica does not, so the first gates end 36 mV apart and the first stage
   sits off balance until its 0.45 ms coupling time constant restores it;
   ``bb_out`` moves by 1.7 mV from 0.5 us after ``settle`` falls. It is
   not fixed yet.

Baseband far from its level after settle at ss_cold
   ``make settle`` on the supply of 2 ohm and 1 uF found no ``settle`` up to
   3.125 us that holds at ss_cold, but its tank was at rest there (Settle
   runs at ss_cold with the tank at rest). ``make settle-still``, with the
   tank held still, shows the baseband's own part: after 3.125 us
   ``bb_out`` ends at 0.24 V at ss_cold, with the second gate 35 mV from
   ``load1``. Runs with the tank still found three causes. The PMOS settle
   switches have their wells on vdd, and at ss_cold the body effect leaves
   a 1 um switch at about 3 Mohm with both ends near 0.45 V. The first
   gates draw their charge from ib1, whose diode also feeds the tail's
   diode, so the first stage's current, and so ``load1``, moved by 18 mV
   when ``settle`` fell. And the replica falls from above on its 4 uA tail
   while ``det_out`` is pulled under its level and rises as a follower, so
   the two coupling MIMs carry different currents when the switches open,
   and the first gates ended 1.2 to 2.4 mV apart. A fix put ib1's level on
   a diode of its own, pulled the replica down from ``en`` rising to
   ``en_delayed`` as ``det_out`` is, and put each PMOS settle switch's well
   on the gate that it drives (on ib1, the well was forward biased with
   ``en`` low and drew 22 uA). With the tank still, ``bb_out`` then ended at
   0.50 V at ss_cold after 3.125 us and moved by at most 0.67 mV at every
   corner (the record of ``make settle-still`` on revision 6374c59, in the
   history at ed53cde). But the supply bench at tt then gave a supply
   rejection of 12.8 dB against 23.1 dB, with ``bb_out`` at 0.675 V instead
   of 0.625 V and a step of 20.2 mV for the 2 mV supply pulse, so the
   baseband was returned to its earlier state. The cause of that loss, and
   the form in which the fix came back, are in Supply rejection read on a
   railed first stage.

Detector output pushed over vdd when en fell
   For a while the first gates were held at vdd until the settle switches
   closed, which brought them to their bias at ss_cold by 1 us. CI then
   failed ``device_voltage_enable`` at ff_hot with 1.38 V across the
   detector's tail: when ``en`` fell, the hold pulled each first gate from
   its bias of about 0.4 V up to vdd, and the coupling MIM pushed
   ``det_out``, whose tail was already off, above vdd. The gates are held
   at their inputs again, so each MIM holds no voltage while ``en`` is
   low.

Supply rejection read on a railed first stage
   The start fix cut the ``supply`` bench's rejection at tt from 23.1 to
   12.8 dB. Run one at a time on the earlier baseband, the replica's
   pull-down left 23.1 dB, ib1's own diode gave 20.2 dB, and the stronger
   PMOS settle switches 14.2 dB, with their wells on the gates or their
   doubled widths each giving about 15 dB. The bench lets ``settle`` fall
   0.4 us after the tank's kick, while ``det_out`` is still rising to about
   110 mV above the replica. With the earlier switches the first gates were
   left 35 mV apart, and the first stage sat railed with ``drain1`` 241 mV
   under ``load1``. With the whole fix they were 12.5 mV apart, and the
   first stage kept its gain. With the tank running, the pulse lifts
   ``det_out`` by 2.02 mV and the replica by 1.80 mV (Supply step through
   the oscillation amplitude), and runs with and without the pulse showed
   that this reached ``bb_out`` as 10.6 mV with the fix and 5.3 mV without
   it. The rest of the 20.2 mV was ``bb_out`` still recovering from the
   release, which the bench's straight line does not follow. ib1's own
   diode changed only that recovery, leaving ``drain1`` 16 mV from its level
   when ``settle`` fell instead of 3 mV. When ``settle`` falls 3.125 us
   after the kick, the first gates settle with or without the fix,
   ``bb_out`` sits at 0.53 V, and the pulse moves it by 8.9 mV, about
   20 dB. The 23.1 dB was read on a railed first stage.

   The fix is back without its change to the first gates' switches, which
   stay 1 um wide with their wells on vdd. The first gates still come
   within 0.1 mV of each other by the end of a 3.125 us ``settle`` at
   ss_cold with the tank running. The bench then gives 20.0 dB at tt, with
   ``bb_out`` at 0.61 V and a step of 8.8 mV, and ``make settle-still``
   holds after 3.125 and 2.5 us at tt, ss_cold and ff_hot. At ss_cold and
   ff_hot the bench gives 25.4 and 14.7 dB, against 29.5 and 15.6 dB
   before the fix, a loss that has not been traced.

Coupling fault hidden by the bias resistor's plate
   The planted fault that shrinks the first coupling MIM a thousandfold left
   the lower corner at 3.8 kHz, under its 10 kHz row, once the bias resistor
   was raised to 40 Mohm: that resistor's own plate capacitance of about
   1 pF then sets the corner. The fault now cuts the signal side's bias
   resistor to two segments instead, which moves the corner to 41 kHz.

Balance dummy lighter without its current
   With its gate on ``vss`` the dummy's cascode is unbiased, and an
   unbiased cascode shows less drain capacitance: ``outn`` saw 11.8 fF
   against 13.7 fF on ``outp`` at tt and 2.3 fF less at ff_hot, over the
   2 fF allowed. The dummy's cascode was widened from 20 to 23 um, which
   holds the two within 0.6 fF at every corner.

Supply and tail-noise bench
---------------------------

Tail step read while det_out still crept
   The first layout of the ``supply`` bench stepped the tail at 0.5 us,
   0.1 us after ``settle`` fell, and carried a straight trend of ``det_out``
   under the step. ``det_out`` was still creeping up after the kick, with a
   time constant of about 60 ns, so the straight trend overshot it, and the
   gain from the tail diode to ``det_out`` came out at -10 and then at 1.35
   instead of 2.4 at tt. The steps now come at 1 and 1.3 us, after the creep.

Tail step that drove bb_out towards vdd
   A step of 0.5 uA, 3% of the tail branch, moved ``det_out`` by about
   5 mV and ``bb_out`` by about 180 mV, to within 0.15 V of vdd, where the
   supply step was then read on a compressed baseband. The step is now
   0.1 uA, and the supply step 2 mV.

Supply step read against a trend that turned
   The supply first stepped 0.3 us after the tail and stayed up, and its
   effect was read against a straight trend of ``bb_out`` fitted over the
   0.1 us before it. ``bb_out`` was then still rising from the tail step,
   and it turned to fall as it recovered, so in a run without the supply
   step the trend missed ``bb_out`` by 5.5 mV over the next 0.3 us at tt,
   against the 2 to 3 mV that a baseband with 30 dB of rejection gives. The
   supply now rises for 0.2 us and returns, and ``bb_out`` is read against
   the line through its level before the pulse and 0.2 us after it. In the
   same run, a line through ``bb_out`` at 1.3 and 1.6 us missed it by
   0.2 mV at 1.45 us.

Tank ripple sampled at the tail diode
   The tail diode's node carries about 12 mV of ripple at twice the
   carrier. Reading it on a 0.5 ns grid aliased the ripple into a slow beat
   and gave a wrong step. The post script now averages every waveform over
   10 ns from its trapezoid integral.

Hold filter on the tail gate moved by the gate current
   A switch from the gate bus to a separate gate of ``Mtail``, closed while
   ``settle`` is high, with a leakage path back to the bus, was tried in a
   deck of the bias alone. After ``settle`` fell the tail current drifted by
   7% over 40 us at tt, and at the operating point with ``settle`` low the
   gate sat at 0.65 V against 0.37 V for the bus, leaving 0.5 uA in the
   branch. The thin-oxide gate of ``Mtail``, 17 um by 4 um, draws 160 pA at
   tt, 430 pA at ff_hot and 60 pA at ss_cold, and any filter resistance
   large enough to be quieter than the diode it replaces turns that into
   millivolts. The filter was not adopted.

Tail noise over its limit
   The row ``tail_noise`` asks for the tail's amplitude noise at ``bb_out``
   to be at most half the specification's ``.noise`` figure, and it stays
   unmet after three attempts. The first was the hold filter on the gate of
   ``Mtail`` above, which drifted with the gate's current. The second
   resized the fold, the PMOS diode and the mirror devices of ``bias`` in a
   deck of ``bias`` and the core, and gained at most about 1.5 dB while it
   moved the tail current, so it was not adopted. The third fed the core's
   tail diode from an ideal current (the ``tail_noise`` bench of
   ``runs/outside.toml``): the diode alone, 5 um by 0.5 um and mostly
   flicker noise, gives more than half of the term, two to three times the
   limit at every corner, and no change of ``bias`` reaches it. In a trial
   deck with the diode at the same W/L, its noise fell to 0.59 of today's at
   10 um by 1 um and to 0.40 at 20 um by 2 um. The fix is in the core's
   redraw, with the tail devices at the same length.

Injection stage and match
-------------------------

Injection current drifted with corner
   The 1:20 mirror gave 73 uA at ss_cold and 122 uA at ff_hot, because the
   diode's drain sat at its own gate voltage while the injection device's
   drain sits at the cascode node. A cascode replica in the diode branch, with
   its gate at vdd, now gives the diode the same drain voltage. About 30% more
   current remains at ff_hot.

Too little injected current from a 20 um device
   Part of the signal current is lost in the capacitance of the cascode node
   at 2.44 GHz, so only 35 uA reached the tank. The injection device was
   widened to 30 um, which gives 39 to 46 uA across the corners.

Slow bias of the injection gate after enable
   The 5 uA branch current charges the RF-ground MIM and the DC-blocking MIM,
   and took about 0.7 us with 4 pF to ground. The RF-ground MIM was cut to
   2 pF, which settles in about 0.5 us at typical and 0.57 us at ss_cold.

Complex vectors in wrdata
   ``wrdata`` writes a complex vector as two columns under one name, which
   the table reader refuses. The S11 bench writes the real and imaginary
   parts of the input impedance as separate vectors.

Oscillator core and detector
----------------------------

Tank kicked far beyond its amplitude by an initial condition
   A 0.1 V ``.ic`` across the tank nodes was solved in the operating point
   with the offset across the coil's 5.1 ohm halves, which left about 20 mA
   in the coil. The tank started ringing at 0.41 V and the sustain test
   failed on a healthy oscillator. The tune bench now sets a 10 mV offset,
   which starts the tank at 0.12 to 0.15 V single-ended.

Tuning range too low
   The first bank spanned 2.09 to 2.33 GHz, because the pair, the varactors,
   the injection cascodes and the detector add more capacitance than was
   estimated. The fixed MIM was cut from 11.4 um to 9.75 um square, which
   gives 2.28 to 2.59 GHz at typical. A 9.9 um try left only 21 MHz of
   margin at ss_cold.

Slow tune and start-up runs
   A 2 ps step made the tune bench cost 5.75 CPU-minutes a corner, and a
   random noise value held for 20 ps put a breakpoint every 20 ps in the
   start-up run. The tune bench was then stepped at 5 ps, where gear reads
   the frequency about 0.2% low. The start-up noise is held for 200 ps with its
   variance raised by 1/sinc^2 at 2.4 GHz, and the start-up deck integrates
   by the trapezoidal rule with a loosened truncation tolerance. Over the
   first 0.6 us at typical this moved t90, amplitude and peak device voltage
   by under 0.5%.

Loop variable read as another name in a file name
   ngspice read ``tune-$code-...`` as the variable ``code-``. The file name
   is written ``tune-{$code}-...``.

Detector settling after enable
   With ``en`` low the detector's tail is off and ``det_out`` floats up to
   about 0.8 V. After ``en`` rises the 4 uA tail pulled it down through the
   5 pF filter and the 10 pF coupling MIM, so it approached its level from
   above at about 0.27 V/us. At ss_cold it was still 12 mV high 2 us after
   ``en``, and the baseband multiplies what is left when ``settle`` falls by
   30. A one-shot in ``bias`` now couples the rising edge of ``en`` through a
   0.3 pF MIM onto the gate of a 2 um switch, which pulls ``det_out`` under
   its level for about 30 ns. The pair then pulls it up from below, where it
   has all its gain, and no current flows between edges. The first baseband
   gate still rises to its bias through the 10 pF coupling MIM while
   ``settle`` is high and lifts ``det_out`` by up to 0.1 V near 1 us, so the
   last approach is from above. When ``settle`` falls, ``det_out`` sits
   0.04 mV (ss_cold), 0.2 mV (tt) and 0.5 mV (ff_hot) under its final level,
   and ``bb_out`` is within 5 mV of its own 7 to 85 ns later.

Drawn core
----------

Old cell read back by Magic
   Magic loads a cell of the same name from the folder it starts in, so a
   ``core.mag`` left by an earlier run came back under the new drawing and
   kept its stale wires. ``make layout`` now runs Magic in an emptied folder
   and writes GDS only.

Via stack joins that missed by 0.1 um
   A Metal4 join was drawn from the edge of one bus to the edge of another,
   and the via landings sat 0.1 um beyond its end, so the detector's two vss
   buses stayed apart. Every wire is now drawn between via centres by one
   procedure that extends it by half its width.

Metal2 notches at the generated gate contacts
   The kit generator puts small Metal2 tabs on each gate contact and stops
   the strips 0.2 um short of the gate row. Gate wires drawn to the middle
   of the row left slots of 0.005 to 0.18 um (M2.b). One Metal2 rectangle now
   covers each whole gate contact row, and gate wires start above the strips.

TopMetal1 notch beside the bank units
   The drop from each row of bank units to its switch sat 1.4 um from the
   nearest unit's top plate on the same net, a notch under the 1.64 um of
   TM1.b. The drops moved to 5 um from the axis.

Devices too far from a substrate tie
   The ring at the edge left devices near the axis more than 20 um from a
   tie (LU.b). Tie rows now run beside the pair, the varactors, the switch
   column and both detector rows.

rhigh not recognised in the layout
   Magic writes rhigh without EXTBlock and nSD, so LVS found no resistor.
   ``layout/rhigh_layers.py`` adds both layers to each rhigh cell of the GDS,
   as the kit's own resistor cells draw them. The holds' vss ends then
   reached vss only through their substrate ties, which LVS refuses, so each
   side has a Metal2 return to the detector's vss bus.

Drawn core over its capacitance budget
   The first extraction moved the whole band down by about 130 MHz, about
   80 fF of differential tank capacitance against a budget of 9 fF. Most of
   it sits in the cross-coupled pair: the drain and source strips of its
   100 um of fingers couple about 35 fF to the tail on each side, and the
   two-finger units left every drain unshared. The middle strip of each unit
   is now its drain, Metal2 covers half of each strip, and the tank spines
   are 2 um wide. That left 47 fF over the loads that the core replaced,
   which is still over the budget. The fixed MIM was then cut from 9.75 um
   to 8.3 um square, and the bank unit widened from 3.6 um to 4.2 um to win
   back the tuning range that the fixed wiring costs, so the band edges keep
   74 MHz at ss_cold and 115 MHz at ff_hot.

Extracted core five times slower
   Magic writes one instance for each finger, 105 transistors where the
   schematic has about 20, and the tune run of the core went from 1.7 to 7.7
   CPU-minutes. ``layout/merge_fingers.py`` joins equal parallel fingers
   into one instance with ``m`` and keeps every capacitor, and the receiver
   is signed off on that netlist through signoff's ``extracted`` key. The
   run is back to 2.3 CPU-minutes.

Build and benches
-----------------

Every kit symbol missing in a netlist
   The shell of this machine sets ``PDK`` to another kit, so xschem loaded
   that kit's settings and marked every device "IS MISSING". The Makefile
   now fixes ``PDK`` to ihp-sg13g2 with ``override``.

Empty values table from the outside runs
   ``signoff sim`` writes only judged rows to ``spec/values.csv``. The
   outside configuration had no rows, so the table held its header alone and
   the figures stood only in the run logs. The outside configuration now
   includes the locked limits, so signoff judges every figure at each
   crossing. The crossings script reads the figures and verdicts that
   signoff prints.

OOK bench slowed by the baseband test chain
   The test chain that gives the baseband midband gain was simulated in every
   step of the 1.5 us transient, which made each step about 40% slower. The
   chain now sits inside an ``.if`` on a parameter that the deck clears with
   ``alterparam`` and ``reset`` after the ``.ac`` run.

Model bench without an enable
   The start-up bench moved the fixed ``en`` and ``settle`` edges out of
   ``benches/harness.inc`` into ``benches/enable.inc``, so that it can take
   them from the logic instead. The model bench builds its decks from
   ``benches/ook.sp`` and from the harness, so its decks lost both drivers and
   could not find ``enable.inc`` from their run folder. Every deck of the
   model bench now includes ``enable.inc`` by its full path.

Start-up bench slowed by the logic
   Once a deck holds an XSPICE device, ngspice sets its truncation tolerance
   to 1 unless ``xtrtol`` is given, which would have undone the start-up
   bench's loosened ``trtol``. ``benches/startup.sp`` sets ``xtrtol`` to the
   same value.

Model's FSK step under the stretch row with f0 on a tone
   With the free-running frequency on one tone of the 1 MHz-deviation FSK,
   both tones lie well inside the 16 MHz lock range and the detector step
   between them was 433 uV, under 600 uV. The bench places the free-running
   frequency half a lock range under the centre of the tones, so that one
   tone locks and the other does not, and prints both figures.

Model bench's runs on another start-up file
   Once the model bench's decks moved into ``benches/``, ngspice read the
   start-up file that signoff names in ``SPICE_USERINIT_DIR`` instead of the
   kit's ``.spiceinit`` in each run folder, because it looks beside the deck
   first, then there, and only then in the folder that it runs in. signoff's
   file sets ``numdgt`` to 10, so the tables carried two more digits and the
   detector fit moved in its sixth digit. The bench now drops the variable
   for its own runs.

Model check's carrier off the receiver's frequency
   After the power cut, ``make model-check`` put its carrier 403 kHz from
   the transistors' free-running frequency in space, far outside the lock
   half-width of about 0.1 MHz at -69 dBm, and the transistors' detector
   step came out at 0.025 mV against the model's 0.088 mV. The check adds
   the drift of the model's core run from its first 50 ns to its settled f0
   to the ``ook`` bench's own 50 ns frequency, and the two runs no longer
   start alike. The check now runs its own deck with the carrier off first,
   and puts the carrier on the receiver's frequency over 0.6 to 1.0 us after
   ``en`` in that run.

Values rounded by ``$&``
   ngspice writes a vector into a control command with six significant
   digits. A frequency given as ``ac lin 1 $&f0 $&f0`` would have moved the
   injection stage's run up to 5 kHz away from f0, so the model bench's
   injection deck takes f0 as a parameter on an ``.ac`` card. The ook bench's
   carrier is f0 rounded in the same way, to 10 kHz, and the model check adds
   its offset to that same rounded value.

Settle bench's tail movement read from the tank's ripple
   The first short run of the settle bench on the real supply gave a tail
   movement of 0.036% at tt, over the 0.02% that the slicer takes, whatever
   the settle length. The coil's centre tap carries about 1 mA of the tank's
   ripple at twice its frequency, and a single mean over 0.5 us leaves about
   0.15 uA of it. The bench now averages the tail twice over 0.25 us, and the
   same run gives 0.003%.

CI twice its CPU budget
   The README once expected about 145 CPU-minutes for the whole CI, from an
   older run of 118 CPU-minutes plus the supply bench. A clean-clone run of
   revision f996651 with the machine nearly to itself showed its simulator
   runs lasting about 330 minutes together, each using most of a core, and
   the eleven runs of the ``ook`` bench, at about 19 minutes each, took 210
   of them. The CI is about twice its budget of 150 CPU-minutes and would
   not end within 120 minutes on two cores. Each OOK run stepped the tank
   at 5 ps by gear, which damps an oscillator unless the step is small. The
   OOK deck and the model's core run now integrate by the trapezoidal rule
   at 20 ps, and the tune bench at 10 ps, with the truncation tolerance
   loosened as in the start-up bench. An OOK run at tt then took 269 CPU
   seconds against 856 before. The trapezoidal rule reads the frequency
   0.8% low at 20 ps, so the OOK deck measures f0 with the same rule as the
   mark that it places. A first try measured f0 by gear at 5 ps and placed
   the carrier 15 MHz from the tank, which left it unlocked with a detector
   step of 0.8 mV against 12.6 mV. A second try set the rule before the
   first run only, and ngspice's ``reset`` put gear back for the second.
   The clean-clone CI of revision 04fc80c then took 149 CPU-minutes, with
   other runs sharing the machine, and that of revision fd808d6 took 154,
   still over the budget. The start-up seed's hold was then raised from
   200 to 600 ps, which cut its breakpoints to a third and the start-up
   run's steps by 15%, and the core's tune bench went to the trapezoidal
   rule at 10 ps. The clean-clone CI of revision f99e8f4 took 130
   CPU-minutes.

Settle runs at ss_cold with the tank at rest
   Every run of the settle bench at ss_cold, those recorded before included,
   left the tank at rest: its coil current swung by under 0.01 mA from
   start to end, and ``det_out`` sat at the level that it has with the tank
   held still. At tt and ff_hot the tank started from the deck's numerical
   asymmetry, but at ss_cold nothing broke the symmetry. The bench now drives
   the tank with the same seeded thermal noise current as the start-up bench,
   and a run whose coil current swings by under 0.1 mA over its last 0.5 us
   fails.

Ready time of a baseband that never left its level
   With the baseband fixed, ``bb_out`` at ss_cold stayed within 5 mV of its
   final level from the fall of ``settle`` on, and the bench's settling time
   stopped the run with an error, as it does for a waveform that never
   leaves its end value. The bench now gives a ready time of zero there.
