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

.noise aborted by a save list
   A ``save`` list placed before ``.noise`` stops ngspice with "no data saved
   for Noise analysis". The ``save`` now comes only before the transient.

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
