Envelope model
==============

``model/mood.va`` describes the receiver in envelope form, for the records
that are too long for the transistors: full-rate patterns, swing against
carrier offset and input power, sensitivity and FSK. ``make model`` compiles
it with OpenVAF into ``build/model/mood.osdi``. Every state is a ``ddt``,
and the model has no events.

Equations
---------

The inputs are voltages, the carrier's EMF amplitude E at the 50 ohm source
and the carrier's offset from the free-running frequency (1 V for 1 MHz).
The outputs are the differential tank amplitude A, the phase phi between the
tank voltage and the injected current, ``det_out`` and ``bb_out``.

::

   dA/dt           = (w0/2Q) (R I1(A) - A + R G_inj E cos phi),  R I1(A) - A = -k (A - A0)
   dphi/dt         = (w0 - wc) - (w0/2Q) (R G_inj E / A) sin phi
   tau_d d(det)/dt = D(A) - det,  D(A) = d0 + d1 (A - A0) + d2 (A - A0)^2
   bb              = G s^2 / ((s + wl1) (s + wl2)) / (1 + s/wh) applied to det - d0

``bb_out`` follows the last line around its quiescent level and is held
smoothly (a tanh on each side) within the range that the baseband's output
stage reaches. The injection stage drives ``outp`` alone, so only half of
the current into ``outp`` is differential: G_inj is (i_outp - i_outn) / (2
E), taken with both outputs of ``inj`` held at the tank's DC level, and A, R
and I1 are all differential.

Using the model in a deck
-------------------------

Run ``make model`` first, load the OSDI file before the circuit is parsed,
and include the subcircuit that ``make model-params`` writes:

::

   .include model/receiver_tt.spice
   x_receiver emf offset det bb receiver_model
   .control
   pre_osdi build/model/mood.osdi
   ...
   .endc

Absolute paths are the safest, because ngspice looks for an include beside
the deck and for an OSDI file from the folder that it runs in. Later fits may
change the parameter values in ``model/receiver_tt.spice``, never its ports
or units.

.. list-table::
   :header-rows: 1
   :widths: 12 12 8 68

   * - port
     - direction
     - unit
     - meaning
   * - ``emf``
     - in
     - V
     - peak EMF of the carrier at the 50 ohm source; -30 dBm is 20 mV, and
       0 V is no carrier
   * - ``offset``
     - in
     - V
     - carrier above the free-running frequency, 1 V for 1 MHz
   * - ``det``
     - out
     - V
     - ``det_out`` of the receiver
   * - ``bb``
     - out
     - V
     - ``bb_out`` of the receiver

The inputs are envelopes, not carriers, so drive ``emf`` with a PWL of the
keying. Both inputs draw no current and both outputs are ideal voltage
sources. The inner nodes ``x_receiver.amplitude`` (differential tank
amplitude in V) and ``x_receiver.phase`` (tank phase against the injected
current, in rad) can be saved too.

The operating point exists for any constant input, so no ``uic`` is needed.
Apply a carrier offset from time zero with a short rise, because a
free-running phase has no operating point under an offset. The phase starts
at pi/2 and keeps its value between marks when the offset is zero, so a mark
never starts against the oscillator's phase. The transistors can, and then
their amplitude dips for about 60 ns at the start of the mark before it
rises. Allow for that in a slicer's timing. The baseband is AC coupled, so a
long run of one level droops back to the quiescent level within a few
hundred microseconds.

Fit
---

The command bench ``model`` (``benches/model.py``) fits every parameter on
block runs of the same netlists that signoff simulates, with the core
extracted. Each block run is a plain deck in ``benches/`` (``model_core.sp``,
``model_tank.sp``, ``model_inj.sp``, ``model_bb_ac.sp``, ``model_bb_tran.sp``)
whose settings are ``.param`` lines in an include that the script writes
beside the run, so nothing rewrites a deck's text. ``benches/fits.py`` holds
the block runs and their fits, and ``benches/runner.py`` runs the decks a
few at a time. The bench then runs the
transistor OOK of ``benches/ook.sp`` through its own parameters and the
model with the same stimulus. Its rows are at tt only, so signoff runs it
once. The model is never adjusted to the transistor OOK that it is compared
with.

.. include:: datasheet/model_fit.rst

The ``ook`` bench sets its carrier to the frequency over cycles 80 to 100 of
a short free-running run, while the oscillator is still about 1.4 MHz under
its settled frequency, and the model gets the same offset. At -30 dBm that
lies deep inside the lock range.

For FSK with 1 MHz deviation the bench places the free-running frequency
half a lock range under the centre of the two tones. The inner tone then
lies inside the lock range and pulls the oscillator, and the outer tone lies
outside it. The detector step between the tones is ``fsk_uv``. With the
free-running frequency on the inner tone instead, both tones lock, and the
step (``fsk_on_tone_uv``) is much smaller.

Sensitivity
-----------

The lock range shrinks with the carrier's amplitude. Below about -50 dBm it
is narrower than the ``ook`` bench's offset of about 1.4 MHz, and the
detector then shows a beat at the offset instead of a step, so a short
window reads a phase of the beat as a swing. The model bench therefore takes
the sensitivity with the carrier on the settled free-running frequency and a
mark of at least one chip (5 us). ``sensitivity_dbm`` is the input power at
which the model's swing is four times the transistor baseband noise that the
bench's own transistor run gives, found by bisection to 0.01 dB. The row
``sensitivity_kept`` holds it within 1 dB of its figure before the power
cut.

``sensitivity_total_dbm`` is found the same way against the total noise,
which adds the tail's amplitude noise to the specification's figure. The
bench takes that term from a short run of the ``supply`` deck, whose pulse
is cut to 50 ns because only its noise and its tail step are read, and
computes it as the ``supply`` bench does. The datasheet and the slicer use
this figure, because the specification's ``.noise`` estimate cannot see
the tail's noise with the tank at rest.

``make model-check`` runs the transistor OOK once at that power, outside CI,
beside the model with the same stimulus. It first runs the same deck with
the carrier off, up to 1 us after ``en``, and takes the receiver's
free-running frequency over 0.6 to 1.0 us (``f0_settled_ghz``), after the
rise of about 1.2 MHz with which the frequency follows ``det_out`` as it
settles. The check's own run then puts its carrier there, with a space up
to 1 us and a mark of one chip (5 us), long enough for the pull-in at that
power. The check prints the carrier's offset from the transistors'
frequency over the last 400 cycles of space (``space_offset_khz``), which
lies within a few tens of kHz, inside the lock half-width of about 0.1 MHz
at -69 dBm.

.. include:: datasheet/model_check.rst

The recorded run took its carrier from its own free run, and it sat
1.9 kHz from the transistors' frequency in space, well inside the lock
half-width. At the model's ``sensitivity_dbm`` the transistors' detector
step came out 0.94 dB over the model's, and their swing was 4.11 times the
specification's noise, so the transistors confirm the model's sensitivity
within 1 dB. The model's own swing there, through the transistors' gain, is
3.69 times the same noise, under the 4 of its definition, because the model
bench takes the gain from its fit of the baseband rather than from the
transistors' test chain.

Records
-------

The bench writes records for the datasheet: swing against the carrier
offset from -5 to +5 MHz, swing and ``bb_out`` against the input power from
-60 to -20 dBm, and a Manchester pattern of 16 bits at 100 kbit/s. The model
starts from its operating point, where the baseband's coupling networks are
settled, as they are after the logic's 3.1 us of ``settle``, so the
datasheet takes the output range of ``bb_out`` from these records.

The model's response to the carrier offset is symmetric about f0, while the
transistors' is not, and the model keeps its phase from one mark to the
next, so it does not show the dip of the tank amplitude at the start of each
mark.
