Drawn core
==========

The oscillator core and detector (``core``) are drawn by ``layout/core.tcl``,
one Magic script that places the kit's device generators and draws every
wire as a rectangle or a via stack. ``make layout`` runs it in batch and
writes ``build/layout/core.gds``. The injection stage, the baseband and the
bias are still schematics, and the coil and the match inductor stay lumped
outside the macro.

Floorplan
---------

The tank is mirror-symmetric about a vertical axis, with ``outp`` on the
left and ``outn`` on the right, each on a 2 um Metal5 spine that reaches the
coil on a TopMetal1 pad at the top edge.

.. figure:: core_layout.png

   Layout of the core, drawn by ``layout/plot.py`` from the GDS
   (``make picture``).

From the top, the picture shows the cross-coupled pair as twenty two-finger
units in A B B A order with the tail source on the axis, the tail mirror in
one row (dummy, ten units, diode, ten units, dummy), the varactors, the two
fixed MIMs with their top plates crossing the axis on TopMetal1, and the MIM
bank with its switches on the axis and its rhigh holds under the plates.
Below them sit the detector pair in common centroid (dummy A B B A dummy),
the detector's mirror row and the four 29 um units of the filter MIM, since
the kit's generator draws a MIM of at most 30 um a side. Every port is
labelled on Metal3 at the side edges, except ``outp`` and ``outn`` on
TopMetal1, and a substrate ring on ``vss`` surrounds the core with tie rows
beside every device row.

Extraction
----------

Magic writes one transistor instance for each finger, which made every run
of the receiver about five times slower. ``make extracted`` therefore has
``signoff extract`` write the netlist, and ``layout/merge_fingers.py`` joins
equal parallel fingers into one instance with ``m``, keeping every
capacitor. Both configurations simulate that merged netlist through
signoff's ``extracted`` key, and LVS still compares the layout with the
schematic. Every row of the receiver runs on the extracted core.

The command bench ``core_tank`` reads the capacitors of the extracted core
and prints the differential load on the tank: the ground capacitance of
each node over two plus the ``outp`` to ``outn`` coupling in full. The core
adds far more than the plan's budget of 9 fF beyond the wire loads that it
replaced, so the stretch row ``core_added_capacitance`` prints it as
missed. Most of it is the cross-coupled pair's drain and source strips,
which couple about 30 fF to the tail on each side. The fixed MIM was cut
from 9.75 um to 8.3 um square and the bank unit widened from 3.6 um to
4.2 um, so the band edges on the extracted core keep their margin. The rows
``band_top_margin`` and ``band_bottom_margin`` hold those two edges 20 MHz
outside the band on both the receiver's ``tune`` and the core's
``core_tune``.

Configuration of the core
-------------------------

``signoff/core.toml`` judges the core alone. It runs the kit's KLayout DRC
deck, LVS by Magic and netgen, and the extraction, and then the bench
``core_tune``: the tune sweep of the core with the lumped coil, reference
currents into ``itail`` and ``idet`` at the bias block's branch values, the
code and ``vtune`` through source resistances, and the ``inj`` and ``bb``
blocks as its loads. ``vtune`` runs from 0.2 V to vdd, as in the receiver.

.. include:: datasheet/core.rst

The planted fault ``detector_via_open.patch`` leaves one Via2 of the
detector pair out of ``layout/core.tcl``, and LVS must catch it.
