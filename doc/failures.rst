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
