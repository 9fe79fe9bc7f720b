Wake-up logic
=============

``wake_top`` in ``rtl/`` duty-cycles the receiver and looks for a wake-up
signature in its sliced baseband. It joins ``wake_ctrl``, which makes
``en``, ``settle`` and ``listen``, and ``wake_corr``, the signature
correlator. It runs from one 1.6 MHz clock with an asynchronous active-low
reset. The slicer that turns ``bb_out`` into ``bb_sliced`` is not part of
the macro yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - port
     - direction
     - width
     - function
   * - ``clock``
     - in
     - 1
     - 1.6 MHz clock
   * - ``reset_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``bb_sliced``
     - in
     - 1
     - sliced baseband, high in mark, synchronised inside by two flops
   * - ``period``
     - in
     - 16
     - duty-cycle period in clock cycles
   * - ``on_time``
     - in
     - 16
     - on-time in clock cycles; ``period`` or more keeps ``en`` high
   * - ``signature``
     - in
     - 32
     - chips of the signature, the first chip sent in bit 31
   * - ``allowance``
     - in
     - 6
     - most chip errors that still wake
   * - ``en``
     - out
     - 1
     - receiver enable, to the ``en`` pin
   * - ``settle``
     - out
     - 1
     - high for the first 5 cycles (3.1 us) of each on-time, to the ``settle`` pin
   * - ``listen``
     - out
     - 1
     - high from the fall of ``settle`` to the end of the on-time
   * - ``wake``
     - out
     - 1
     - high from a match to the end of its listen window

Operation
---------

Every output comes from a flop except ``wake``, which is its match flop
gated by ``listen``. After reset the logic is in its on-phase, so ``en`` and
``settle`` rise on the first clock edge. ``settle`` falls 5 cycles later and
``listen`` rises with that edge. ``en`` and ``listen`` fall after
``on_time`` cycles, and the next on-phase starts ``period`` cycles after the
last.

The correlator samples ``bb_sliced`` at 1.6 MHz, eight samples a chip at
200 kchip/s, which is 100 kbit/s in Manchester code. Each edge of the data
starts a chip, and the fifth sample of the chip, its centre, is shifted into
a 32-chip register. Manchester code has an edge at least every two chips, so
the sampling stays near the centres. Once 32 chips have arrived inside the
window, ``wake`` rises on the first chip at which at most ``allowance``
chips differ from ``signature``, and it stays high until ``listen`` falls.
The register is cleared outside ``listen``, so a wake needs the whole
signature inside one window.

Logic bench
-----------

The command bench ``logic`` (``benches/logic.py``) checks the logic around
the receiver model. Each case is one ngspice run of the plain deck
``benches/logic.sp``, whose settings are ``.param`` lines in an include that
the script writes beside the run: the model's OSDI with the parameters in
``model/receiver_tt.spice``, a PWL of the carrier's EMF envelope at the
model's input, a bench slicer that compares ``bb`` with its running mean
plus 10 mV, and the logic in ``d_cosim`` under Icarus through
``benches/wake_bench.sv``, with one input and one output vector, from a
1.6 MHz clock and a reset with real edges.

The cases and settings are in ``tests/cases/logic.toml``. The period is 1024
cycles (640 us), the on-time 480 cycles (300 us), the signature 96666a56,
which is the Manchester code of the bits 9571 (hexadecimal), and the
allowance 3 chips. Each transmission starts with a preamble of eight zero
bits, and the signature differs from every other alignment of preamble,
signature and silence in at least 14 chips.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - case
     - input
     - passes when
   * - ``signature_wakes``
     - preamble and signature at -30 dBm
     - ``wake`` rises between one chip before and two chips after the last chip ends
   * - ``allowed_errors_wake``
     - chips 5, 16 and 27 of the signature inverted
     - as above
   * - ``one_error_too_many_stays``
     - chip 10 inverted as well
     - no wake
   * - ``random_data_stays``
     - 28 random bits, seed 1
     - no wake
   * - ``no_carrier_stays``
     - no carrier
     - no wake
   * - ``offset_1mhz_wakes``
     - the signature with the carrier 1 MHz above the free-running frequency
     - as the first case
   * - ``outside_listen_stays``
     - the signature, its last chip ending one chip after ``listen`` falls
     - no wake
   * - ``duty_cycle``
     - no carrier, for one whole period
     - every edge of ``en``, ``settle`` and ``listen`` within 20 ns of its clock edge

In every case ``wake`` must never be high outside ``listen``. The bench
reports each case as it runs, names each failed case, and prints their count
as ``failures``. A case that fails stays in the list.

The reset test (``benches/wake_reset.sv``) runs in vvp alone. It resets
``wake_top`` from all-X and from random states of every flop with seeds 1 to
5, each time with a reset pulse between clock edges, and then runs 600
cycles with random data. It counts each output that is X or Z during reset
or after it, and the bench prints that count as ``reset_unknowns``.

Flow
----

``flow/run.py`` takes ``wake_top`` through the stock OpenROAD flow for
ihp-sg13g2 with ``flow/config.mk`` and ``flow/constraint.sdc`` (a 1.6 MHz
clock and a 5% derate), on two threads with a fixed seed, and times the
routed block with its extracted parasitics at the kit's slow and fast
corners. The command bench ``flow`` runs it in signoff and prints the worst
slack of the two corners. The kit's standard cells are characterised at
1.08 V and 125 C (slow) and 1.32 V and -40 C (fast), so neither corner is at
the macro's own supply of 0.9 to 1.1 V. The logic keeps most of its period
as setup slack to leave room for the lower supply, but no timing is given
at it. ``make flow`` runs the same script outside signoff and draws
``doc/logic_layout.png``.

.. include:: datasheet/logic.rst

.. figure:: logic_layout.png

   Wake-up logic after the stock flow, drawn by ``layout/plot.py`` from the
   flow's final GDS (``make flow``).
