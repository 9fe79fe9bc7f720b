Verification
============

The benches are plain ngspice decks in ``benches/``, each with a Python post
script that prints its figures through the measurement package in
``measure/``. Every receiver deck includes ``spice/rustle.spice`` and drives
the whole receiver through ``benches/harness.inc``, which feeds every input
through a source impedance with real edges, feeds ``iref`` from a PMOS
mirror gated by ``en`` (``benches/reference.inc``), and loads ``bb_out``
with 1 pF. signoff runs every bench at tt, ss_cold and ff_hot, and the OOK
bench also at 8 fixed-seed mismatch samples at tt.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - bench
     - analysis
     - figures
   * - ``tune``
     - every code at both ends of ``vtune`` (0.2 V and vdd), 15 ns each,
       started near its amplitude; a point counts only where it sustains;
       then 100 ns at code 0 and 0.2 V for the device voltages
     - ``covered_pct``, ``f_min_ghz``, ``f_max_ghz``, ``switch_low_v``,
       ``device_voltage_v``
   * - ``startup``
     - ``en`` and ``settle`` from ``wake_ctrl`` with an on-time of 5
       cycles, at code 15 and ``vtune`` 0.2 V, seeded by the tank's thermal
       noise, to 0.3 us after ``en`` falls
     - ``t90_us``, ``peak_vds_v``, ``device_voltage_v``
   * - ``ook``
     - free-running frequency, then ``settle`` high for 0.4 us, space to
       1 us and 0.5 us of mark at -30 dBm with the carrier at that
       frequency; ``.ac`` and ``.noise``
     - ``swing_mv``, ``snr``, ``power_mw``, ``peak_vds_v``, the current of
       each branch
   * - ``off``
     - ``en`` falls 0.2 us after the operating point, and the current is
       averaged from 15 to 20 us after it
     - ``off_uw``, ``supply_na``, ``reference_na``
   * - ``inj_balance``
     - ``.ac`` of ``inj`` alone at 2.44 GHz with both outputs held at vdd
     - ``imbalance_ff``, ``dummy_ua``
   * - ``bb``
     - ``.ac`` of the baseband driven by the drawn detector, in a test chain
       beside the receiver
     - ``f_low_khz``, ``f_high_khz``
   * - ``supply``
     - ``.ac`` and ``.noise`` with ``settle`` low, then 2.7 us from ``en``
       with the tank running: a 2 mV supply pulse from 1 to 1.7 us and a
       0.1 uA step into the core's tail diode at 2.4 us
     - ``am_noise_mv``, ``noise_total_mv``, ``supply_rejection_db`` and its
       two parts, ``tail_noise_na``, ``tran_cpu_s``
   * - ``s11``
     - ``.ac`` at ``rf_in`` at the operating point, S11 by scikit-rf
     - ``s11_db``
   * - ``model``
     - command bench: block runs fit the envelope model at tt, then the
       transistor OOK and the model run the same stimulus
     - ``ook_error_db``, ``fsk_uv``, ``sensitivity_dbm``
   * - ``logic``
     - command bench: the wake-up logic around the receiver model, and the
       reset test
     - ``failures``, ``reset_unknowns``
   * - ``flow``
     - command bench: the stock OpenROAD flow on ``wake_top``
     - ``route_violations``, ``setup_slack_ns``, ``hold_slack_ns``
   * - ``core_tune``, ``core_tank``
     - the core alone, in ``signoff/core.toml``
     - ``covered_pct``, ``added_ff``

The plan asks that the oscillator keep at least twice A_min, 160 mV
single-ended, at ss_cold with code 15 and the largest varactor capacitance,
where its loop gain is lowest. It does not: the start-up bench's final
amplitude there was 136 mV before the power cut and 110 mV after it, in
``signoff sim`` runs of that bench on revisions 0a5f28a and 16c07da. The
figure is printed as a progress line of the bench and no row judges it,
so it is written here as a budget of the plan that is not met. The start-up
row itself, which needs A_min, holds.

A bench fails a dead oscillator. The least amplitude that counts is 80 mV
single-ended. The OOK bench exits with an error when the space amplitude is
below it, and the start-up bench prints the whole run length as t90 when the
final amplitude is below it.

The start-up bench runs the logic in the transistor run. A 1.6 MHz clock
and a reset, each through 1 kohm, drive ``wake_ctrl`` in ngspice's
``d_cosim`` under Icarus, and its ``en`` and ``settle`` reach the receiver
through ``dac_bridge`` outputs with 0.2 ns edges and the harness's 1 kohm
source resistance. The post script takes both edges of ``en`` from the
saved pin crossing vdd/2, checks that ``en`` stays high for 2.5 us and that
the run goes on for 0.3 us after it falls, and measures t90 from the rising
edge.

Integration of the running tank
-------------------------------

Every transient with the tank running is integrated by the trapezoidal
rule, which does not damp an oscillator, with its truncation tolerance
loosened to 20 so that the step limit sets the pace. The start-up, OOK,
supply and settle benches and the model's core run step at 20 ps, and the
tune benches of the receiver and of the core at 10 ps. ngspice's ``reset`` restores the deck's options, so each deck sets
the rule again after it. The rule reads the tank's frequency 0.2% low at
10 ps and 0.8% low at 20 ps, so the OOK deck measures the free-running
frequency with the same rule as the mark that it places.

The table compares the OOK deck at tt with the former gear at 5 ps and with
the trapezoidal rule at 2.5 ps and the default tolerance as a reference. The
runs are ngspice runs of the tt deck of the OOK bench from the clean-clone
CI of revision fb048c3, with only the integration changed, read by
``benches/ook.py``. CPU time is ngspice's user time with four to six runs
sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - gear, 5 ps
     - trapezoidal, 20 ps
     - trapezoidal, 2.5 ps
   * - free-running frequency
     - 2.3990 GHz
     - 2.3842 GHz
     - 2.4037 GHz
   * - tank amplitude in space
     - 207.5 mV
     - 206.8 mV
     - 208.4 mV
   * - tank amplitude in mark
     - 224.7 mV
     - 223.9 mV
     - 225.6 mV
   * - detector step
     - 12.62 mV
     - 12.43 mV
     - 12.70 mV
   * - supply power
     - 0.5687 mW
     - 0.5685 mW
     - 0.5688 mW
   * - supply power in space
     - 0.5663 mW
     - 0.5662 mW
     - 0.5663 mW
   * - highest Vds on the tank
     - 0.762 V
     - 0.763 V
     - 0.763 V
   * - CPU time
     - 856 s
     - 269 s
     - 1664 s

The detector step reads 2.1% low at 20 ps, against 0.6% for gear at 5 ps.
The tune bench's decks of the same CI, run again at 10 ps, gave the same
band edges as gear at 5 ps to within 0.3 MHz at every corner, and the same
device voltage to within 1 mV. The core's tune bench at 10 ps, run by
``signoff sim`` at each corner on revision 4ee9996 with that change, gave
band edges within 0.4 MHz of the clean-clone CI of revision fd808d6.

The start-up seed holds each random value for 600 ps, which puts 2.4 GHz
near the peak of the hold's first side lobe, instead of 200 ps, because each
new value is a breakpoint. ``signoff sim`` runs of the start-up bench at each
corner on revision 4ee9996 with that change took 190 thousand steps against
224 thousand and moved t90 by at most 0.6 ns, and the peak Vds and device
voltage by at most 1 mV, from the clean-clone CI of revision fd808d6.

The settle bench stepped by gear with a 50 ps limit before. Two
``signoff sim`` runs of it at tt with ``settle_us=1.25`` and ``after_us=1``,
by gear on revision 0bb0bd3 and by the trapezoidal rule on the deck as it
is now, gave ``det_out`` 5.7 mV higher with the rule, since gear damped the
tank. ``bb_out`` moved by 5.05 mV with the rule against 5.27 mV by gear,
the tail by 0.011% against 0.007%, and the run took about 30% less wall
time with the machine shared alike.

Supporting figures
------------------

The supporting figures of the benches in the CI run are these:

.. include:: datasheet/supporting.rst

The noise is the specification's estimate: ``.noise`` at the receiver's
operating point, summed over every device and integrated from 1 kHz to
1 MHz at ``bb_out``. It leaves out what the operating point cannot hold,
chiefly the RF noise of the tank and the injection stage that the detector
folds down from around the carrier, and the oscillator's phase noise. The
direction of its error is therefore not known.

Device voltages
---------------

The specification bounds the drain-source voltage of the devices on the
tank, and the rows ``startup_peak_vds`` and ``ook_peak_vds`` hold it. The
project's rows also bound the magnitudes of Vgs, Vgd and Vds of every device of the core
and ``bias`` at 1.32 V, because a gate oxide that holds more than that
fails on silicon whatever its drain does. Gate to bulk is not bounded: the
pair, the detector and the varactors have their gates on the tank over a
grounded bulk, in inversion, where the oxide holds the gate-to-channel
voltage.

``measure/devices.py`` reads the netlists that the run simulated (its
``cells.spice`` and ``run.sp``), lists every MOS device of the core and
``bias`` with its terminals, and takes the largest of the three voltages of
each over the saved waveforms. A terminal that the run did not save fails
the figure, so a device added later cannot be left out unseen.

- ``device_voltage_enable`` (``startup.device_voltage_v``) covers ``en``
  rising and falling with the tank running, at every corner.
- ``device_voltage_tuning`` (``tune.device_voltage_v``) covers the core at
  code 0, where the tank resistance and so the amplitude are highest, and at
  the lowest ``vtune``, where the varactors hold the most.

The tank peaks at about vdd plus 0.29 V at ff_hot, so a varactor whose
source and drain sit at a ``vtune`` of 0 V would hold about 1.39 V across
its oxide. ``vtune`` is therefore kept at 0.2 V or above, which the
varactor range barely notices because the varactors stay in strong
inversion there. The one-shot of ``bias``, which pulls ``det_out`` under its
level at each rising edge of ``en``, used to couple ``en`` through a MIM
onto its switch's gate, driving that node to about -vdd at each falling edge
and failing to fire at all with a slow edge. It is now made from ``en`` and
a delayed copy through logic gates, so no node goes below ground and the
pulse does not depend on the edge rate.

Settling from enable
--------------------

With ``en`` low the detector's tail is off and ``det_out`` floats up. At
each rising edge of ``en`` the one-shot pulls ``det_out`` under its level,
and the detector pair then pulls it up with its full gain. While ``settle``
is high, switches across the rhigh bias resistors of the baseband let each
stage gate settle through its bias diode instead of through its coupling
network of about 50 us.

The sniff mode opens short windows, so ``settle`` is to be as short as the
circuit allows, and the circuit is designed for two cycles of the logic's
1.6 MHz clock (1.25 us). After ``settle`` falls, the slicer compares
``bb_out`` with an average that has just been released, and it tolerates
1 mV of movement of ``bb_out``. A movement of 0.02% of the oscillator's tail
current gives about as much through the tank's amplitude.

``make -j5 settle`` runs the whole receiver from ``en`` rising at 0.01 us,
with ``settle`` high for 1.25 us and then 9 us more, at tt, ss_cold and
ff_hot with a 0.2 ns ``en`` edge, and at ss_cold and ff_hot with a 100 ns
edge (the bench ``settle`` of ``runs/outside.toml``, outside CI, driven by
``runs/settle.py``). The supply comes through 2 ohm with 1 uF on ``vdd``, as
from a real supply, so the receiver's own current step sags ``vdd`` while it
settles. The tank starts from a seeded thermal noise current of the same
density as in the start-up bench, each value held for 200 ps, and a run
whose tank is at rest at its end fails. Each
run takes its ``en`` and ``settle`` edges from the saved waveforms and
prints the movement of ``bb_out`` and of the tail current from 0.5 us after
``settle`` falls to the end of the run:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - measured as
   * - ``bb_move_mv``
     - largest less smallest of ``bb_out`` averaged twice over 25 ns
   * - ``tail_move_pct``
     - the same for the tail current averaged twice over 0.25 us, which
       drops the tank's ripple, as a percentage of the tail's mean
   * - ``tail_ua``
     - the coil's centre-tap current less the injection device's drain
       current, as the ``ook`` bench takes it
   * - ``holds``
     - 1 where ``bb_out`` moves by at most 1 mV and the tail by at most 0.02%
   * - ``ready_us``
     - time after ``settle`` falls until ``bb_out`` stays within 5 mV of its
       final level

A corner at which the 1.25 us ``settle`` does not hold runs again with 2.5
us, and then with 3.125 us (four and five cycles). The runs with the slow
edge run the 1.25 us ``settle`` alone. The shortest ``settle`` that holds at
tt, ss_cold and ff_hot is the one that the sniff mode takes. A run takes
about 3 CPU-minutes for each microsecond that it simulates, about 35
minutes in all, and ``runs/outside.toml`` gives the bench five hours, so
that nine runs can share the machine.

.. include:: datasheet/settle.rst

The recorded runs are of the baseband with its start fixed, with the tank
seeded by its thermal noise and integrated by the trapezoidal rule, at 1.25,
2.5 and 3.125 us at every corner. The runs with the slow ``en`` edge were
not run on this baseband. No ``settle`` up to 3.125 us holds at any corner.
The detector limits it. After ``en`` rises, ``det_out`` takes 4.3 to 5.6 us
to come within 0.2 mV of its final level on the real supply, and it is
still 0.4 to 1.6 mV from it when a 3.125 us ``settle`` falls. ``bb_out`` then
moves by 1.68 mV at tt, 1.55 mV at ff_hot and 8.9 mV at ss_cold, where it
ends at 0.34 V against 0.51 V with the tank held still. The tail's movement
is at most 0.020% after 3.125 us, within its limit only just. The sniff mode
therefore has no settle length yet, and the detector's settling after
``en`` is what must be shortened first.

.. figure:: settle_tt.png

   ``det_out``, ``bb_out`` and the tail current from enable at tt, drawn by
   ``benches/settle_plot.py`` from the tt run of ``make settle`` named in the
   table above.

``make -j6 settle-still`` runs the same start with the tank held still by
20 ohm across it (the bench ``settle_still`` of ``runs/outside.toml``), with
``settle`` of 1.25, 2.5 and 3.125 us at tt, ss_cold and ff_hot. Each run takes
about a minute, and it shows the baseband's own start apart from the
detector's settling with the tank running and from the supply's path through
the tank's amplitude:

.. include:: datasheet/settle_still.rst

After 2.5 and 3.125 us ``bb_out`` moves by at most 0.86 mV at every
corner, and at ss_cold it ends at 0.48 and 0.51 V. After 1.25 us it moves by
1.07 to 6.56 mV, and at ss_cold it ends at 0.26 V. The baseband of these
runs has its start fixed (Design failures, Baseband far from its level after
settle at ss_cold, and Supply rejection read on a railed first stage).

Supply rejection and tail noise
-------------------------------

The oscillator is current-limited, so its amplitude follows the tail
current, and the detector turns the tail's noise into noise at ``det_out``.
The specification's ``.noise`` estimate cannot see this term, because the
tank is at rest at the operating point. The ``supply`` bench adds it, and it
also measures how much of a movement of vdd reaches ``bb_out``.

The bench starts as the OOK bench does: the tank is kicked through the
antenna, ``en`` is high from the start and ``settle`` falls at 0.4 us.
``det_out`` creeps up for about 0.6 us after the kick, so the steps come
later. ``benches/supply.param`` gives their times and sizes.

The supply rejection is the gain from ``det_out`` to ``bb_out`` over the
gain from vdd to ``bb_out``, the worse of two parts.
``supply_rejection_ac_db`` is the least ratio from 1 kHz to 1 MHz of an
``.ac`` with ``settle`` low and the tank at rest. ``supply_rejection_step_db``
comes from the transient, in which the supply rises by 2 mV at 1 us and
returns 0.7 us later. With the tank running, that pulse also reaches the
amplitude through the tail, which the ``.ac`` cannot see. The figure is the
midband gain over the largest departure of ``bb_out`` during the pulse, per
volt of the pulse, taken from the straight line through ``bb_out`` before
the pulse and 0.7 us after it, because ``bb_out`` is still recovering from
the kick. The post script fails this part when the pulse or the time after
it is shorter than three time constants of the baseband's upper corner,
since the departure would not have reached its midband level.

At 2.4 us a step of 0.1 uA into the core's tail diode, ``x_dut.itail``,
moves the diode's voltage and ``det_out``, and the post script takes the
gain from the one to the other 0.3 us later. ``.noise`` at the operating
point gives the noise voltage at the same node, which holds the reference,
every device of the tail branch and the core's tail diode itself.
``am_noise_mv`` is that noise times the gain to ``det_out`` and the
baseband's gain from ``det_out`` to ``bb_out`` (the test chain's ``.ac``, as
the OOK bench takes it), integrated from 1 kHz to 1 MHz. The core's tail
device adds its own noise after the mirror, which is not counted. The
detector's own filter is left out, so the figure errs high above its corner
of a few megahertz. ``noise_mv`` is the specification's figure, taken as
the OOK bench takes it, ``am_noise_ratio`` is the one over the other, and
``noise_total_mv`` is the root sum of squares of the two. ``tail_noise_na``
gives the noise at the diode as a current into it. The tail diode's node
carries the tank's ripple, so every waveform is averaged over 10 ns, and
the gain from the diode to ``det_out`` varied by about 10% between layouts
of the run.

The transient is integrated by the trapezoidal rule with a 20 ps step, as
in the start-up bench. Its CPU time is printed as ``tran_cpu_s``. The
datasheet's table of supporting figures gives the bench's figures at every
corner from the CI run.

.. figure:: supply_tt.png

   The tail diode's voltage, the tank's amplitude, ``det_out`` and
   ``bb_out`` around the supply pulse and the tail step at tt, drawn by
   ``benches/supply_plot.py`` from a ``signoff sim`` run of the ``supply``
   bench on revision b0b40d1. Each waveform is a mean over 10 ns, which
   takes out the tank's ripple. ``bb_out`` still recovers from the kick
   through the pulse, which the line under the pulse follows only roughly.

The plan holds ``am_noise_mv`` to half of ``noise_mv``. That goal is not
met, and no change of ``bias`` can meet it. The ``tail_noise`` bench of
``runs/outside.toml`` takes the noise at the tail diode with every source,
without the harness's gated reference, and with the diode fed from an ideal
source of the branch's current, and prints the share of the
baseband-weighted noise, and so of ``am_noise_mv``, that the reference and
the diode alone make.

The table comes from ``signoff sim`` runs of the ``tail_noise`` bench at
each corner on revision 079d0ef, outside CI, with the common-source
baseband that came before the replica. The shares hardly depend on the
baseband. The diode's part is the ``am_noise_mv`` of that revision's
``supply`` runs times its share.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - noise at the tail diode, 1 kHz to 1 MHz (``itail_noise_uv``)
     - 40.8 uV
     - 36.7 uV
     - 46.0 uV
   * - share of the harness's reference (``reference_share``)
     - 0.60
     - 0.60
     - 0.61
   * - share of the core's tail diode alone (``diode_share``)
     - 0.56
     - 0.59
     - 0.53
   * - the diode's part of ``am_noise_mv``
     - 1.83 mV
     - 1.86 mV
     - 1.08 mV
   * - goal, half of ``noise_mv``
     - 0.62 mV
     - 0.65 mV
     - 0.55 mV

The core's tail diode, 5 um by 0.5 um, alone makes more than half of
``am_noise_mv``, two to three times the goal at every corner, mostly as
flicker noise. The harness's reference, whose devices are 1 um long, alone
makes about 0.6 of it. A filter on the gate bus of ``Mtail`` would take out
the reference and every device of ``bias`` before it, but the thin-oxide
gate of ``Mtail`` draws 60 to 430 pA over the corners, which moves any
filter node that is quieter than the diode it replaces (Design failures,
section Supply and tail-noise bench). The tail's noise therefore needs the
core's tail diode redrawn with more area.

Power
-----

The power cut follows the plan's budget. The balance dummy of ``inj`` has
its gate on ``vss``, so it carries no current, and its cascode is widened
from 20 to 23 um, because an unbiased cascode shows less drain capacitance
than a biased one. The two stay within 0.6 fF at every corner
(``injection_balance``, ``balance_dummy_current``). The oscillator's tail
branch in ``bias`` drops from 20 to 17 uA, and the reference, a 4 uA fold
and the other branches take about 44 uA in all. The row
``supply_power_cut`` holds the supply power at tt to 0.60 mW, and every
locked row stays met at every corner and in the mismatch samples.

The baseband referred to the detector's supply then took about 19 uA at tt
with no carrier, against about 37 uA for the two common-source stages
before it: 12 uA in the first stage's pair with its mirror load, 4 uA in
the replica detector and 3 uA in the PMOS second stage. Its first gates
are held at their inputs while ``en`` is low, and its two first coupling
networks match, so that the supply's common mode cancels down to their
corner. The row ``idle_power`` holds the supply power over the OOK bench's
space, with no carrier, to 0.57 mW at tt, which leaves room for the slicer,
the DAC string and the divider's buffer under ``supply_power_cut``.

The OOK bench splits the supply current over its listening window into
branches. The coil's centre tap carries the oscillator's tail and the
injection device's current, which the injection device's own drain current
takes out again. What is left after the coil and the two baseband stages is
the detector's and the bias branches'. The reference current is counted
apart.

With ``en`` low, everything that the receiver draws from ``vdd`` and from
the reference is counted by the ``off`` bench, from a transient, because a
failed operating point with ``en`` low would silently become one. The
benches feed ``iref`` from a PMOS mirror whose output stops with ``en`` low,
and the receiver no longer sinks the reference then. ``bias`` ties every
branch output to ``vss`` while ``en`` is low, and the baseband holds both
stage gates at ``vss``. Without that, ``det_out`` rises when the detector
turns off, lifts the first stage gate through its coupling MIM, and the
stage then draws far more than its bias current for tens of microseconds
after every window, as the figures before the cut show. What is left is
leakage. At ff_hot most of it flows through the core's tail mirror, whose
gate is at ``vss``, and the baseband stages. The drawn core keeps its
devices until the macro is redrawn.

.. include:: datasheet/power.rst

Crossings
---------

The supply and temperature ranges also allow the locked corners apart, so
``make crossings`` runs every bench once more, outside CI, at six crossings:
slow and cold at 1.1 V, slow and hot at 0.9 V, fast and hot at 0.9 V, fast
and cold at 1.1 V, and each process corner with the other passives. It uses
``runs/outside.toml``, which includes the locked rows, so signoff judges
every figure, and ``runs/crossings.py`` writes the figures and verdicts into
``doc/crossings.rst``, which names its run. That run was made on the
receiver before the power cut and has not been repeated since, so the
crossings of the receiver as it now stands have not been run.

Faults
------

Four planted faults are built, each a patch in ``tests/faults/`` that
signoff applies to a copy of the project, and each must fail its row. Each
patch's first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - fault
     - slip
     - must fail
   * - ``bb_coupling_small.patch``
     - the first baseband coupling MIM a thousand times too small
     - ``baseband_lower_corner``
   * - ``inj_dc_block_small.patch``
     - the 2 pF DC-blocking MIM of ``inj`` a thousand times too small
     - ``swing_typical``
   * - ``detector_via_open.patch``
     - one Via2 of the detector pair left out of ``layout/core.tcl``
     - LVS of the core
   * - ``correlator_off_by_one.patch``
     - the correlator takes its allowance as a strict bound
     - ``logic_bench``

The model is fitted on the blocks of the copy, so a slip that a block run
sees moves the model with it, and ``model_agreement`` cannot catch it. The
slip in ``inj`` is therefore aimed at the transistor swing at tt.

CI
--

``.ci/run`` installs the system and Python packages, checks that the tools,
the kit and the stock flow are present, calls ``make test``, and prints its
wall time and the CPU time of everything that it ran. signoff runs the
benches, corners and mismatch samples side by side on every core. The
README records both times from the last run on a clean clone.
