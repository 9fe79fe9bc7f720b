rustle datasheet
================

rustle is a 2.4 GHz wake-up receiver front end, delivered as an open hard
macro for IHP SG13G2. It demodulates 100 kbit/s Manchester-coded OOK at
-30 dBm from a 1.0 V supply and draws under 0.6 mW at the typical corner
while it listens.

The carrier injection-pulls an LC oscillator biased in moderate inversion, so
the tank amplitude rises while the carrier is on. A square-law detector on
the tank turns that rise into a step at ``det_out``, and a two-stage
AC-coupled baseband amplifier brings it to ``bb_out``. The baseband's first
stage takes ``det_out`` against a replica of the detector at rest, and its
second stage sits on vdd with its load on vss, so that ``bb_out`` follows
neither the supply nor the detector's own tail. There is no LNA and no
LO synthesizer, so the receiver can listen all the time. You slice
``bb_out`` outside the macro.

The wake-up logic (``wake_top``) is a separate hardened block. It
duty-cycles ``en`` and ``settle`` from a 1.6 MHz clock, samples the sliced
baseband, and raises ``wake`` when the last 32 chips match your signature
within your error allowance.

Ports
-----

Receiver
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - pin
     - direction
     - level
     - function
   * - ``rf_in``
     - in
     - 50 ohm, DC 0 V
     - carrier input through the lumped match
   * - ``bb_out``
     - out
     - analog, space 0.34 to 0.53 V over the corners, mark about 1.0 V
       at tt on the model
     - baseband output, for a slicer of about 1 pF that compares it with
       its running mean, because the space level moves with the corner
   * - ``en``
     - in
     - CMOS 0/vdd, edges of 100 ns or less
     - enables every bias branch; low leaves leakage only
   * - ``settle``
     - in
     - CMOS 0/vdd
     - high shorts the baseband bias resistors so that the coupling networks settle
   * - ``bank3`` to ``bank0``
     - in
     - CMOS 0/vdd
     - binary MIM bank code ``bank[3:0]``; 15 is the lowest frequency
   * - ``vtune``
     - in
     - 0.2 V to vdd
     - varactor fine tuning; below 0.2 V the varactors' gate oxide holds
       more than 1.32 V at the fast corner
   * - ``iref``
     - in
     - 10 uA sunk
     - reference current from a source at vdd that stops while ``en`` is
       low, such as a PMOS mirror gated by ``en``
   * - ``vdd``, ``vss``
     - supply
     - 1.0 V
     - one supply

Wake-up logic
~~~~~~~~~~~~~

The logic runs on the rising edge of ``clock``. ``en``, ``settle`` and
``listen`` come straight from flip-flops, and ``wake`` is the AND of the
match flip-flop and ``listen``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - ``clock``
     - in
     - 1.6 MHz clock
   * - ``reset_n``
     - in
     - asynchronous reset, active low; the first cycle after reset is on
   * - ``bb_sliced``
     - in
     - sliced ``bb_out``, synchronised inside with two flip-flops
   * - ``period[15:0]``
     - in
     - duty-cycle period in clock cycles
   * - ``on_time[15:0]``
     - in
     - clock cycles of each period during which ``en`` is high
   * - ``signature[31:0]``
     - in
     - wake-up signature in chips; bit 0 is the last chip sent
   * - ``allowance[5:0]``
     - in
     - chip errors allowed in a match
   * - ``en``
     - out
     - to the receiver's ``en``
   * - ``settle``
     - out
     - to the receiver's ``settle``; high for the first 5 cycles (3.1 us) of each on-time
   * - ``listen``
     - out
     - high for the rest of the on-time
   * - ``wake``
     - out
     - high while listening once the signature has matched

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - quantity
     - range
   * - supply ``vdd``
     - 1.0 V, from 0.9 to 1.1 V
   * - temperature
     - -20 to 85 C
   * - reference current into ``iref``
     - 10 uA from a source at vdd that holds its current with the pin at
       0.39 to 0.48 V over the corners, that stops while ``en`` is low, and
       that is on within 0.25 us of ``en`` rising
   * - edges of ``en``
     - 100 ns or faster, rising and falling, with ``en`` low for at least
       0.2 us between windows so that the one-shot's delay resets
   * - ``vtune``
     - 0.2 V to vdd
   * - carrier
     - 2.40 to 2.48 GHz, -30 dBm at ``rf_in``
   * - data
     - 100 kbit/s Manchester-coded OOK (200 kchip/s)
   * - logic clock
     - 1.6 MHz

The figures below are given at three corners. Each moves process, supply,
temperature and the passives together.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and MIM
   * - tt
     - typical
     - 1.0 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 0.9 V
     - -20 C
     - worst case (rhigh high, MIM 10% high)
   * - ff_hot
     - fast
     - 1.1 V
     - 85 C
     - best case (rhigh low, MIM 10% low)

Operation
---------

Raise ``en`` with ``settle`` high, and hold ``settle`` high for 3 us. The
oscillator starts from its own noise within about 0.2 us. While ``settle`` is
high, the baseband's coupling networks settle through their bias diodes
instead of through their time constant of about 50 us. Open the listen
window only after ``settle`` falls. The wake-up logic keeps this sequence
for you in every on-time.

Choose the bank code so that the free-running frequency lies near the
channel, and trim it with ``vtune`` between 0.2 V and vdd. Adjacent codes
overlap by the varactor range, so every frequency from 2.40 to 2.48 GHz is
reached by some code at every corner. Below 0.2 V the varactors' gate oxide
would hold more than 1.32 V at the fast corner, where the tank swings
highest.

The oscillator locks to the carrier only while its settled free-running
frequency lies within a few megahertz of it. Tune against the settled
frequency. The tuning plot and the OOK bench read the frequency within 50 ns
of the start, and at tt the model check found it 1.4 MHz higher 0.6 to
1.0 us after ``en``, once ``det_out`` had settled (``make model-check`` on
d29ad44). Keep the settled frequency within 5 MHz of the carrier. At
-30 dBm and tt the model bench's swing falls by about 1.5 dB at 5 MHz either
side, the ends of its sweep (clean-clone CI of f99e8f4). Its lock range by
Adler's relation on the fitted parameters is 20 MHz wide, but no transistor
run of this project sets the carrier further from the settled frequency
than the OOK bench's 1.4 MHz, so that range is the model's estimate and not
one to tune by.

The free-running frequency also moves with temperature and supply while the
code and ``vtune`` are held. At code 7 with ``vtune`` at vdd/2 the OOK bench
read 2.384 GHz at tt, 2.334 GHz at ss_cold and 2.438 GHz at ff_hot
(clean-clone CI of f99e8f4), where the process and the passives move as
well. No run of this project moves the temperature or the supply alone. Set
the code and ``vtune`` again whenever the temperature or the supply moves.

Slice ``bb_out`` against its running mean, as the logic bench's slicer does
with an RC mean of 20 us and a threshold 10 mV above it, and not against a
fixed level, because the space level moves with the corner. With the tank
running and no carrier, 9 us after a ``settle`` of 3.125 us, ``bb_out``
sat at 0.53 V at tt, 0.34 V at ss_cold and 0.52 V at ff_hot
(``make settle`` on fd808d6). A mark at -30 dBm raises it by the swing until
the output stage reaches the top of its range, which on the model bench's
power sweep at tt is 1.016 V (clean-clone CI of f99e8f4). No run of this
project holds a mark after the logic's ``settle`` at ss_cold or ff_hot, so
the mark level is not given at those corners.

The supply's ripple reaches ``bb_out`` in two ways. With the tank at rest,
the replica cancels it, and the rejection referred to ``det_out`` is about
40 dB from 1 kHz to 1 MHz. With the tank running, the oscillator's tail
current follows vdd, and so does its amplitude, which the replica at rest
cannot follow. That path leaves about 20 dB of rejection at tt, under the
30 dB that the project asks for, and it stays open until the core is
redrawn. A step of 1 mV on vdd, about what the macro's own current step
sags a supply of 2 ohm, then moves ``bb_out`` by about 5 mV at tt. Plan your
supply's impedance and the slicer's threshold with that in mind. The
datasheet's table of supporting figures gives both parts at every corner.

With ``en`` low every bias branch is off, and the receiver draws leakage
only, as long as your reference source stops with ``en``. The verification
document gives that power at every corner, counting everything drawn from
``vdd`` and from the reference. The one-shot that sets the detector's start
fires on the rising edge of ``en`` for any edge of 100 ns or faster.

Performance
-----------

Each row of the specification is given at every corner where it is judged.
The source column says what was simulated. The oscillator core and detector
are the netlist extracted from their layout, and the injection stage,
baseband and bias are their schematics, with the lumped coil, match inductor
and estimated routes between the blocks. Rows of the model bench come from
the Verilog-A envelope model, and the logic's rows from its RTL and its
routed block. signoff's own ``values.csv`` labels every row as schematic, so
the source column here is taken from the configuration instead.

.. include:: datasheet/rows.rst

A status of "pending" means that the row is listed as open in
``signoff/pending``, with its reason.

Plots
-----

The plots below come from the same run as the table, and the foot of each
names that run.

.. figure:: datasheet/tuning.png

   Free-running frequency of every bank code at both ends of ``vtune``. A
   code that does not sustain its oscillation would be marked with a cross
   on the lower band edge. The grey band is 2.40 to 2.48 GHz.

.. figure:: datasheet/startup.png

   Single-ended tank amplitude from the rising edge of ``en``, at code 15
   with the varactors at their largest capacitance, where the loop gain is
   lowest.

.. figure:: datasheet/space_mark.png

   Tank amplitude and ``det_out`` at tt during 0.5 us of space and 0.5 us of
   mark at -30 dBm, with the carrier at the free-running frequency. The swing
   is the detector step between the averages over the shaded windows times
   the baseband's midband gain. ``bb_out`` is not shown, because this bench
   ends ``settle`` after 0.4 us, far sooner than the logic does, and its
   baseband then sits away from its settled level.

.. figure:: datasheet/s11.png

   S11 at ``rf_in`` against 50 ohm over the sweep of the S11 bench, with the
   band shaded and the specification's limit of -8 dB dashed.

.. figure:: datasheet/baseband.png

   Gain from ``det_out`` to ``bb_out`` of the baseband, driven by the drawn
   detector, with the limits of 10 kHz and 300 kHz dashed.

The swing against input power and against carrier offset comes from the
model bench's sweeps on the Verilog-A model at tt. The swing is the detector
step times the small-signal gain, so it keeps growing with the input power,
while ``bb_out`` itself is held to the range that the baseband's output
stage reaches. The model starts from its operating point, where the
baseband's coupling networks are settled as the logic's 3.1 us of
``settle`` leaves them, so the table after the plots gives that range and
the input power at which the step of ``bb_out`` stops following the swing.

The swing over noise uses the specification's noise estimate: ``.noise`` at
the receiver's operating point, summed over every device from 1 kHz to
1 MHz at ``bb_out``. It leaves out the RF noise that the detector folds down
from around the carrier and the oscillator's phase noise, so the direction
of its error is not known. It also leaves out the tail's amplitude noise:
the oscillator is current-limited, so the noise of its tail current moves
the tank's amplitude and ``det_out``, which ``.noise`` cannot see with the
tank at rest. The ``supply`` bench measures that term, and the total noise
adds both. The model's ``sensitivity_total_dbm`` is taken against the total,
and it is the sensitivity to plan a slicer with.

.. include:: datasheet/model.rst

Layout
------

.. figure:: core_layout.png

   Oscillator core and detector, 88 by 192 um, drawn by ``layout/core.tcl``
   and pictured by ``layout/plot.py`` (``make picture``).

.. figure:: logic_layout.png

   Wake-up logic after the stock OpenROAD flow, 196 by 196 um, pictured by
   ``layout/plot.py`` from the flow's final GDS (``make flow``).

The wake-up logic goes through the stock OpenROAD flow for ihp-sg13g2 with
``flow/config.mk`` and ``flow/constraint.sdc``, on two threads with a fixed
seed. Timing is checked on the routed block with its extracted parasitics at
the kit's slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C), with
a 5% derate. Note that the kit's standard cells are characterised at neither
end of the receiver's 0.9 to 1.1 V supply, so the slack is not given at the
macro's own supply. The ``flow`` bench prints the flow's rows in the table
above, and ``make flow`` runs the same script outside signoff.

.. include:: datasheet/logic.rst

Where the figures come from
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figures
     - made by
   * - tables and plots of the performance section, and the tables of the
       other documents that name the same run
     - ``make datasheet RUN=<run>``, which runs ``datasheet/build.py`` on a
       signoff run of the receiver and on the run of the core's
       configuration beside it
   * - swing against power and offset, baseband output range
     - the model bench's records in the same signoff run
   * - figures before the power cut
     - ``doc/datasheet/before_cut.txt``, written by ``datasheet/record.py``
       from the runs that it names
   * - settling from enable and the model check
     - ``doc/datasheet/settle.txt`` and ``doc/datasheet/model_check.txt``,
       written by ``datasheet/record.py`` from ``make settle`` and
       ``make model-check``
   * - core layout picture
     - ``make picture``
   * - logic layout picture
     - ``make flow``
