# rustle

rustle is an open hard macro for IHP SG13G2: the front end of a 2.4 GHz
wake-up receiver for battery-powered sensor nodes. It demodulates
100 kbit/s Manchester-coded OOK at -30 dBm from a 1.0 V supply and draws
under 1.2 mW at the typical corner.

The receiver is a modulated oscillator for envelope detection, as described in
*Ultra-Low Power RFIC Solutions for Wireless Sensor Networks*, section 3.2. An
LC oscillator biased in moderate inversion is injection-pulled by the incoming
carrier. When the carrier is on, the tank amplitude rises, and a square-law
detector on the tank turns that rise into a step at baseband. There is no LNA
and no LO synthesizer, so the receiver can listen all the time.

```
            match 9.6 nH, Q 12               coil 8 nH, Q 12, centre tap to vdd
 rf_in ---[ Lm ]---+                      +-------------[ L ]--------------+
 50 ohm            |                      |                                |
           +-------+--------+   i_inj   +-+--------------------------------+-+
           | inj            |---------->| outp          osc             outn |
           | DC block, L    |           | cross-coupled NMOS, mirrored tail, |
           | match, CS with |           | varactors (vtune), MIM bank        |
           | cascode, dummy |           | (bank[3:0])                        |
           +-------+--------+           +-+--------------------------------+-+
                   |                      |   det: source-coupled pair,      |
                   |                      |   tail mirror, 5 pF filter       |
                   |                      +----------------+-----------------+
                   |                                       | det_out
                   |                      +----------------+-----------------+
                   |                      | bb: two AC-coupled common-source |---> bb_out
                   |                      | stages with rppd loads           |
                   |                      +----------------------------------+
           +-------+-----------------------------------------------------------+
           | bias: iref mirrors, enable, branch currents to every block        |<-- iref, en
           +--------------------------------------------------------------------+
                                          settle --> baseband bias switches
```

## Results

Every figure below comes from the schematic netlists of every block, with the
lumped coil, match inductor and estimated wire loads, simulated in ngspice by
`signoff run signoff/rustle.toml` in a run of `.ci/run` on a clean clone. No
circuit has changed since that run. The tune bench has since learned to print
`switch_low_v` as well, and `signoff sim` runs of it on revision 8c3bb6c gave
the same band edges at all three corners. Each column is the corner of the run: tt (1.0 V, 27 C),
ss_cold (0.9 V, -20 C, resistors and MIM at their worst case) and ff_hot
(1.1 V, 85 C, resistors and MIM at their best case). No figure comes from an
extracted layout or from the model yet. Every transistor row is met at every
corner, and the verdict is SIGNOFF OPEN because the rows of the model, the
logic and its flow are not built.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tuning coverage of 2.40 to 2.48 GHz (`tune.covered_pct`) | at least 100% | 100% | 100% | 100% |
| band edges reached (`tune.f_min_ghz`, `tune.f_max_ghz`) | | 2.280 to 2.589 GHz | 2.207 to 2.522 GHz | 2.353 to 2.651 GHz |
| start-up, enable to 90% amplitude (`startup.t90_us`) | at most 2 us | 0.097 us | 0.096 us | 0.096 us |
| peak Vds on the tank from enable (`startup.peak_vds_v`) | at most 1.32 V | 0.748 V | 0.758 V | 0.730 V |
| swing at -30 dBm (`ook.swing_mv`) | at least 8 mV at tt, 4 mV elsewhere | 378 mV | 523 mV | 184 mV |
| swing, least of 8 mismatch samples at tt (`ook.swing_mv`) | at least 4 mV | 302 mV | | |
| swing over baseband noise (`ook.snr`) | at least 4 | 418 | 521 | 244 |
| peak Vds on the tank in space and mark (`ook.peak_vds_v`) | at most 1.32 V | 0.809 V | 0.820 V | 0.769 V |
| supply power, reference included (`ook.power_mw`) | at most 1.2 mW at tt | 0.906 mW | 0.721 mW | 1.184 mW |
| baseband lower -3 dB point (`bb.f_low_khz`) | at most 10 kHz | 3.1 kHz | 2.1 kHz | 5.3 kHz |
| baseband upper -3 dB point (`bb.f_high_khz`) | at least 300 kHz | 30.0 MHz | 27.5 MHz | 32.6 MHz |
| worst S11 from 2.40 to 2.48 GHz (`s11.s11_db`) | at most -8 dB (stretch -10 dB at tt) | -22.0 dB | -13.9 dB | -17.6 dB |
| model agreement and FSK on the model (`model`) | at most 2 dB, at least 600 uV | not built | | |
| logic bench, reset test and flow (`logic`, `flow`) | | not built | | |

These figures support the rows above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| free-running frequency at code 7 (`ook.f0_ghz`) | 2.429 GHz | 2.368 GHz | 2.486 GHz |
| tank amplitude in space and mark, single-ended (`ook.space_amp_mv`, `ook.mark_amp_mv`) | 244 and 261 mV | 188 and 207 mV | 269 and 282 mV |
| detector step (`ook.det_step_mv`) | 12.6 mV | 14.1 mV | 8.2 mV |
| baseband midband gain (`ook.gain_db`) | 29.5 dB | 31.4 dB | 27.0 dB |
| baseband output noise, 1 kHz to 1 MHz (`ook.noise_mv`) | 0.90 mV | 1.00 mV | 0.76 mV |
| injection device current (`ook.inj_ua`) | 105 uA | 95 uA | 135 uA |

The swing is the detector step between space and mark, averaged over the last
0.2 us of each, times the baseband midband gain from `.ac` at the same corner.
The noise is a `.noise` estimate at the receiver's operating point, summed
over all devices and integrated from 1 kHz to 1 MHz at `bb_out`. ngspice gives
no summary per device for the kit's compact models, so the oscillator's share
is included, which errs high. The power includes the 10 uA reference current.

![Tank amplitude and detector output during space and mark](doc/ook_tt.png)

The plot was written by `benches/ook_plot.py` from the OOK bench at tt of
that CI run, as `make ook` writes it. At the start of the mark the tank
amplitude first dips while the oscillator pulls into lock with the carrier,
and then settles about 7% above its space level.

The supply power is above the plan's budget of 0.76 mW, though under the
1.2 mW limit. The oscillator tail carries about 440 uA rather than 400 uA,
because its drain sits higher than its diode's, and the balance dummy on
`outn` draws as much current as the injection device.

## Getting started

You need the tools that the project builds and judges with: xschem, ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the
project's sign-off command. Install the Python packages with
`python3 -m pip install -r requirements.txt`. Then:

| command | what it does |
|---|---|
| `make ook` | runs the OOK bench at the typical corner, prints its figures and writes `doc/ook_tt.png` |
| `make crossings` | runs every bench once at six crossings of the corners, four runs at once, outside CI, and writes `doc/crossings.rst` |
| `make test` | runs everything that CI runs: the netlists, the measurement tests and `signoff run` on every configuration |

`signoff run` ends with a verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| `rf_in` | in | 50 ohm, DC 0 V | carrier input through the lumped match |
| `bb_out` | out | analog, about 0.6 V | baseband output, for a slicer of about 1 pF |
| `en` | in | CMOS 0/vdd | enables every bias branch; low leaves leakage only |
| `settle` | in | CMOS 0/vdd | high shorts the baseband bias resistors so the coupling networks settle |
| `bank3` to `bank0` | in | CMOS 0/vdd | binary MIM bank code `bank[3:0]`; 15 is the lowest frequency |
| `vtune` | in | 0 to vdd | varactor fine tuning |
| `iref` | in | 10 uA sunk | reference current from a source at vdd |
| `vdd`, `vss` | supply | 1.0 V (0.9 to 1.1 V) | one supply |

## Operation

Raise `en` with `settle` high, and hold `settle` high for 3 us. The
oscillator starts from its own noise and reaches 90% of its amplitude about
0.1 us after `en` (the start-up bench). While `settle` is high, switches
across the rhigh bias resistors of the baseband let each stage gate settle
through its bias diode instead of through its coupling network of about
50 us. Open the listen window only after `settle` falls.

Choose the bank code so that the free-running frequency lies near the
channel, and trim it with `vtune`. The codes span 2.28 to 2.59 GHz at tt, and
adjacent codes overlap by the varactor range, so that every frequency from
2.40 to 2.48 GHz is reached by some code at every corner (the tune bench).
Code 15 is the lowest frequency.

With `en` low every bias branch is off and the `iref` node is held low, so
the reference source has a path. The bb bench measures each branch with `en`
low at under 1.2 nA at every corner (`bb.bias_off_na`).

### Settling from enable

`make settle` runs the whole receiver at tt in plain ngspice, outside CI,
for 8 us from `en` rising at 0.01 us, with `settle` high until 3.01 us. In
its run on this revision, `bb_out` came within 5 mV of its final level of
0.590 V 3.08 us after `en` rose. The detector output settles in about 2 us,
which is the 4 uA detector tail discharging its filter and the first coupling
MIM. When `settle` falls, charge from the switches kicks `bb_out` by about
15 mV, and it recovers in under 0.1 us.

![Detector and baseband outputs from enable](doc/settle_tt.png)

## Blocks

| cell | source | contents |
|---|---|---|
| `rustle` | `spice/rustle.spice` | top level, with the lumped coil, match inductor and wire loads of `spice/lumped.spice` |
| `core` | `xschem/core.sch` | `osc` and `det`, the part that will be drawn |
| `osc` | `xschem/osc.sch` | cross-coupled pair, 1:20 tail mirror, NMOS varactors, fixed MIM and 4-bit MIM bank |
| `det` | `xschem/det.sch` | source-coupled detector pair, 1:2 tail mirror, 5 pF filter MIM |
| `inj` | `xschem/inj.sch` | DC-blocking MIM, L match with rppd termination, cascoded injection device, balance dummy |
| `bb` | `xschem/bb.sch` | two AC-coupled common-source stages with rppd loads and settle switches |
| `bias` | `xschem/bias.sch` | reference mirror, enable, PMOS branch currents to every block |

Each schematic gives the reason for each device size beside the device. The
Makefile netlists them into `build/netlist/`.

## Verification

The benches are plain ngspice decks in `benches/`, each with a Python post
script that prints its figures through the measurement package in `measure/`.
Every deck includes `spice/rustle.spice` and drives the whole receiver
through `benches/harness.inc`, which feeds every input through a source
impedance with real edges and loads `bb_out` with 1 pF.

| bench | analysis | figures |
|---|---|---|
| `tune` | every code at both ends of `vtune`, 15 ns each, started near its amplitude; a point counts only where it sustains | `covered_pct`, `f_min_ghz`, `f_max_ghz`, `switch_low_v` |
| `startup` | 2.5 us from `en` at code 15 and the largest varactor capacitance, seeded by the tank's thermal noise | `t90_us`, `peak_vds_v` |
| `ook` | free-running frequency, then 0.5 us settle, 0.5 us space and 0.5 us mark at -30 dBm with the carrier at that frequency; `.ac` and `.noise` | `swing_mv`, `snr`, `power_mw`, `peak_vds_v`, `space_amp_mv`, `inj_ua` |
| `bb` | `.ac` of the baseband driven by the detector, in a test chain beside the receiver | `f_low_khz`, `f_high_khz` |
| `s11` | `.ac` at `rf_in` at the operating point, S11 by scikit-rf | `s11_db` |

signoff runs every bench at tt, ss_cold and ff_hot, and the OOK bench also at
8 fixed-seed mismatch samples at tt.

The supply and temperature ranges also allow the locked corners apart, so
`make crossings` runs every bench once more, outside CI, at six crossings:
slow and cold at 1.1 V, slow and hot at 0.9 V, fast and hot at 0.9 V, fast
and cold at 1.1 V, and each process corner with the other passives. It uses
`runs/outside.toml`, which includes the locked rows, so signoff judges every
figure, and `runs/crossings.py` writes the figures and verdicts into
`doc/crossings.rst`. In its run on revision 8c3bb6c no row was missed. The
narrowest band edge margin there is 21.7 MHz over 2.48 GHz with ff
transistors and wcs passives, and the slowest run, the OOK bench, took 7.9
CPU-minutes.

The off switch nodes of the MIM bank swing below ground with the tank. The
tune bench prints the lowest voltage that they reach, over every code and
both ends of `vtune`, as `switch_low_v`. It is -0.240 V at tt and -0.260 V
at its lowest, fast and cold at 1.1 V.

A bench fails a dead oscillator. The least amplitude that counts is 80 mV
single-ended. The OOK bench exits with an error when the space amplitude is
below it, and the start-up bench prints the whole run length as t90 when the
final amplitude is below it.

Parts of the specification that are not built or not run yet (the drawn
core, the envelope model, the logic and its flow, three of the four planted
faults, and the crossings on the extracted core) are listed in
`signoff/pending` with their reasons. The
planted fault that is built makes the first baseband coupling MIM a thousand
times too small, and must fail the baseband lower corner.

The design review of the plan is kept in `doc/design_review.rst`, and every
design failure met on the way in `doc/failures.rst`.

## CI

`.ci/run` installs the Python packages, checks that the tools and the kit are
present, and calls `make test`. The CI run whose figures are given above took
1177 s (20 minutes) of wall time on 8 cores, with signoff running the
benches, corners and mismatch samples side by side. A second run, on the
revision that added this README, took 1027 s and gave the same figures.
