These two plots come from the model bench's records in the same run, written
by ``datasheet/build.py``.

In the model's power sweep, bb_out is averaged over the last 0.2 us of space
and of mark, as the swing is. Its step stops following the detector step times
the midband gain where the output stage reaches the top of its range. The
compression point is the input power at which the step falls 1 dB under that
product.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value at tt
   * - lowest and highest bb_out over the sweep
     - 0.523 to 1.016 V
   * - input power at 1 dB compression of the bb_out step
     - -60.0 dBm

.. figure:: datasheet/swing_power.png

   Swing against the carrier power at rf_in, with the carrier at the free-running frequency.

.. figure:: datasheet/swing_offset.png

   Swing at -30 dBm against the carrier's offset from the free-running frequency.
