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

Every figure below was made by `signoff run signoff/rustle.toml` in a run of
`.ci/run` on a clean clone of revision bc2a71c. The oscillator core and
detector are simulated as the netlist extracted from their layout, with
equal fingers merged, and the injection stage, baseband and bias as their
schematics, with the lumped coil, match inductor and estimated routes
between the blocks. Each column is the corner of the run: tt (1.0 V, 27 C),
ss_cold (0.9 V, -20 C, resistors and MIM at their worst case) and ff_hot
(1.1 V, 85 C, resistors and MIM at their best case). The model's rows
come from the Verilog-A envelope model, fitted on block runs at tt, beside
one transistor OOK run at tt. The logic's rows come from its RTL in Icarus
and from its block after the stock OpenROAD flow. Every row is met at every
corner and in the mismatch samples, and the verdict of both configurations
is SIGNOFF PASS. `signoff/pending` still lists one `tool:` item, because
signoff labels every row of the receiver as simulated on the schematic,
while the core is its extracted netlist.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tuning coverage of 2.40 to 2.48 GHz (`tune.covered_pct`) | at least 100% | 100% | 100% | 100% |
| band edges reached (`tune.f_min_ghz`, `tune.f_max_ghz`) | 2.50 GHz or more at the top at ss_cold, 2.38 GHz or less at the bottom at ff_hot | 2.218 to 2.607 GHz | 2.153 to 2.554 GHz | 2.285 to 2.657 GHz |
| start-up, enable to 90% amplitude (`startup.t90_us`) | at most 2 us | 0.099 us | 0.097 us | 0.098 us |
| peak Vds on the tank from enable (`startup.peak_vds_v`) | at most 1.32 V | 0.736 V | 0.746 V | 0.718 V |
| swing at -30 dBm (`ook.swing_mv`) | at least 8 mV at tt, 4 mV elsewhere | 352 mV | 480 mV | 179 mV |
| swing, least of 8 mismatch samples at tt (`ook.swing_mv`) | at least 4 mV | 280 mV | | |
| swing over baseband noise (`ook.snr`) | at least 4 | 390 | 479 | 237 |
| peak Vds on the tank in space and mark (`ook.peak_vds_v`) | at most 1.32 V | 0.807 V | 0.813 V | 0.765 V |
| supply power, reference included (`ook.power_mw`) | at most 1.2 mW at tt | 0.908 mW | 0.722 mW | 1.179 mW |
| baseband lower -3 dB point (`bb.f_low_khz`) | at most 10 kHz | 3.1 kHz | 2.1 kHz | 5.3 kHz |
| baseband upper -3 dB point (`bb.f_high_khz`) | at least 300 kHz | 30.0 MHz | 27.5 MHz | 32.6 MHz |
| worst S11 from 2.40 to 2.48 GHz (`s11.s11_db`) | at most -8 dB (stretch -10 dB at tt) | -22.0 dB | -13.9 dB | -17.6 dB |
| model's OOK swing against the transistors (`model.ook_error_db`) | at most 2 dB at tt | 0.03 dB | | |
| detector step for 1 MHz-deviation FSK on the model (`model.fsk_uv`) | stretch, at least 600 uV at tt | 5350 uV | | |
| failed cases of the logic bench (`logic.failures`) | 0 | 0 | | |
| outputs unknown after reset (`logic.reset_unknowns`) | 0 | 0 | | |
| violations after routing (`flow.route_violations`) | 0 | 0 | | |
| worst setup and hold slack, slow and fast corners, 5% derate (`flow.setup_slack_ns`, `flow.hold_slack_ns`) | at least 0 ns | 494.76 ns and 0.122 ns | | |

These figures support the rows above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| free-running frequency at code 7 (`ook.f0_ghz`) | 2.401 GHz | 2.350 GHz | 2.452 GHz |
| tank amplitude in space and mark, single-ended (`ook.space_amp_mv`, `ook.mark_amp_mv`) | 243 and 259 mV | 184 and 201 mV | 269 and 281 mV |
| detector step (`ook.det_step_mv`) | 11.8 mV | 13.0 mV | 8.0 mV |
| baseband midband gain (`ook.gain_db`) | 29.5 dB | 31.4 dB | 27.0 dB |
| baseband output noise, 1 kHz to 1 MHz (`ook.noise_mv`) | 0.90 mV | 1.00 mV | 0.76 mV |
| injection device current (`ook.inj_ua`) | 105 uA | 95 uA | 135 uA |
| lowest voltage of an off bank switch node (`tune.switch_low_v`) | -0.284 V | -0.251 V | -0.264 V |

The swing is the detector step between space and mark, averaged over the last
0.2 us of each, times the baseband midband gain from `.ac` at the same corner.
The noise is a `.noise` estimate at the receiver's operating point, summed
over all devices and integrated from 1 kHz to 1 MHz at `bb_out`. ngspice gives
no summary per device for the kit's compact models, so the oscillator's share
is included, which errs high. The power includes the 10 uA reference current.

![Tank amplitude and detector output during space and mark](doc/ook_tt.png)

The plot was written by `benches/ook_plot.py` from the OOK bench at tt of
that CI run, as `make datasheet` writes it. At the start of the mark the tank
amplitude first dips while the oscillator pulls into lock with the carrier,
and then settles above its space level.

The supply power is above the plan's budget of 0.76 mW, though under the
1.2 mW limit. The oscillator tail carries about 440 uA rather than 400 uA,
because its drain sits higher than its diode's, and the balance dummy on
`outn` draws as much current as the injection device.

## Drawn core

The oscillator core and detector (`core`) are drawn by `layout/core.tcl`, one
Magic script that places the kit's device generators and draws every wire as
a rectangle or a via stack. `make layout` runs it in batch and writes
`build/layout/core.gds`. The tank is mirror-symmetric about a vertical axis,
with `outp` on the left and `outn` on the right, each on a 2 um Metal5 spine
that reaches the coil on a TopMetal1 pad at the top edge.

![Layout of the core, 88 um wide](doc/core_layout.png)

From the top, the picture shows the cross-coupled pair as twenty two-finger
units in A B B A order with the tail source on the axis, the tail mirror in
one row (dummy, ten units, diode, ten units, dummy), the varactors, the two
fixed MIMs with their top plates crossing the axis on TopMetal1, and the MIM
bank with its switches on the axis and its rhigh holds under the plates.
Below them sit the detector pair in common centroid (dummy A B B A dummy),
the detector's mirror row and the four 29 um units of the filter MIM. Every
port is labelled on Metal3 at the side edges, except `outp` and `outn` on
TopMetal1, and a substrate ring on `vss` surrounds the core with tie rows
beside every device row. `layout/plot.py` drew the picture from the GDS
(`make picture`).

`signoff/core.toml` judges the core alone. It runs the kit's KLayout DRC deck,
LVS by Magic and netgen, and the extraction, and then the bench `core_tune`:
the tune sweep of the core with the lumped coil, reference currents into
`itail` and `idet`, the code and `vtune` through source resistances, and the
`inj` and `bb` blocks as its loads. Its result in the CI run above:

| item | result |
|---|---|
| DRC in the kit's KLayout deck | no violation |
| LVS | 33 devices and 12 ports match |
| area (`core.area_um2`) | 16,909 um2 (88 by 192 um) |
| tuning coverage, core alone (`core_tune.covered_pct`) | 100% at tt, ss_cold and ff_hot |
| band edges, core alone (`core_tune.f_min_ghz`, `core_tune.f_max_ghz`) | 2.218 to 2.607 GHz at tt, 2.155 to 2.554 GHz at ss_cold, 2.285 to 2.658 GHz at ff_hot |
| planted fault: one Via2 of the detector pair left out | caught by LVS |
| verdict | SIGNOFF PASS |

Magic writes one transistor instance for each finger, which made every run
of the receiver about five times slower. `make extracted` therefore has
`signoff extract` write the netlist, and `layout/merge_fingers.py` joins
equal parallel fingers into one instance with `m`, keeping every capacitor.
Both configurations simulate that merged netlist through signoff's
`extracted` key, and LVS still compares the layout with the schematic.

The command bench `core_tank` reads the capacitors of the extracted core and
prints the differential load on the tank: the ground capacitance of each
node over two plus the `outp` to `outn` coupling in full. In the CI run it
gives 56.1 fF, from 88.7 fF and 82.8 fF to ground on `outp` and `outn` and
13.2 fF between them. The core adds 46.4 fF beyond the 27.3 fF wire loads
per node that it replaced (8 fF of route to the coil and `inj` stays in
`spice/lumped.spice`). That is far over the plan's budget of 9 fF, so the
stretch row `core_added_capacitance` prints it as missed. Most of it is the
cross-coupled pair's drain and source strips, which couple about 30 fF to
the tail on each side. The fixed MIM was cut from 9.75 um to 8.3 um square
and the bank unit widened from 3.6 um to 4.2 um, so the band edges on the
extracted core keep 74 MHz at the top at ss_cold and 115 MHz at the bottom
at ff_hot. The rows `band_top_margin` and `band_bottom_margin` hold those
two edges to 20 MHz on both the receiver's `tune` and the core's
`core_tune`.

## Getting started

You need the tools that the project builds and judges with: xschem, Magic,
ngspice, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the stock
OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the
project's sign-off command. The project needs `signoff` and never changes
it; its verdict is the last line that it prints. Install the Python packages with
`python3 -m pip install -r requirements.txt`. Then:

| command | what it does |
|---|---|
| `make model` | compiles the envelope model with OpenVAF into `build/model/mood.osdi` |
| `make logic` | compiles the wake-up logic and its test wrappers with Icarus into `build/logic/` |
| `make model-params` | runs the model bench at tt and writes the receiver model `model/receiver_tt.spice` that the logic bench reads |
| `make model-check` | runs the transistor OOK at +2 MHz carrier offset and at -45 dBm beside the model, outside CI (about 20 CPU-minutes) |
| `make ook` | runs the OOK bench at the typical corner (about seven CPU-minutes), prints its figures and writes `build/ook_tt.png` |
| `make datasheet` | writes the datasheet's table and plots from a signoff run (`RUN=`, default `build/signoff/rustle`) into `doc/datasheet/`, and `doc/ook_tt.png` |
| `make layout` | draws the core and writes `build/layout/core.gds` |
| `make flow` | runs the wake-up logic through the stock OpenROAD flow into `build/flow/` (about 5 minutes on two threads), prints its slack and violations, and writes `doc/logic_layout.png` |
| `make picture` | writes the layout picture `doc/core_layout.png` |
| `make -j3 settle` | runs the settling from enable at tt, ss_cold and ff_hot, outside CI, and writes `doc/settle_tt.png` |
| `make crossings` | runs every bench once at six crossings of the corners, four runs at once, outside CI, and writes `doc/crossings.rst` |
| `make test` | runs everything that CI runs: the netlists, the layout and its extraction, the measurement tests and `signoff run` on every configuration |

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
channel, and trim it with `vtune`. The codes span 2.22 to 2.61 GHz at tt, and
adjacent codes overlap by the varactor range, so that every frequency from
2.40 to 2.48 GHz is reached by some code at every corner (the tune bench).
Code 15 is the lowest frequency.

With `en` low every bias branch is off and the `iref` node is held low, so
the reference source has a path. The bb bench measures each branch with `en`
low at under 1.2 nA at every corner (`bb.bias_off_na`).

### Settling from enable

With `en` low the detector's tail is off and `det_out` floats up to 0.8 to
1.0 V, depending on the corner. At each rising edge of `en` a one-shot in `bias` (a 0.3 pF MIM from
`en` onto the gate of a 2 um switch, held at 0 V by an rhigh) pulls
`det_out` under its level for about 30 ns. The detector pair then pulls it
up with its full gain, and no current flows between edges.

`make -j3 settle` runs the whole receiver, with the extracted core, for 6 us
from `en` rising at 0.01 us, with `settle` high until 3.01 us, at tt, ss_cold
and ff_hot (the bench `settle` of `runs/outside.toml`, outside CI). Each run
takes its `en` and `settle` edges from the saved waveforms. Its run on
revision cc50f5e gave:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `bb_out` within 5 mV of its final level, after `settle` falls (`settle.ready_us`) | 0.074 us | 0.007 us | 0.085 us |
| `det_out` against its final level when `settle` falls (`settle.det_left_mv`) | -0.20 mV | -0.04 mV | -0.54 mV |
| final `bb_out` (`settle.bb_final_v`) | 0.590 V | 0.517 V | 0.676 V |

The first baseband gate rises to its bias through its 10 pF coupling MIM
while `settle` is high and lifts `det_out` by up to 0.1 V near 1 us, so the
last approach of `det_out` is from above, and it is settled by about 2.5 us
at ss_cold. When `settle` falls, charge from the switches kicks `bb_out` by
about 15 mV, and it recovers in under 0.1 us.

![Detector and baseband outputs from enable](doc/settle_tt.png)

## Envelope model

`model/mood.va` describes the receiver in envelope form, for the records
that are too long for the transistors: full-rate patterns, swing against
carrier offset and input power, and FSK. `make model` compiles it with
OpenVAF into `build/model/mood.osdi`. Its inputs are voltages, the carrier's
EMF amplitude E at the 50 ohm source and the carrier's offset from the
free-running frequency (1 V for 1 MHz). Its outputs are the differential
tank amplitude A, the phase phi between the tank voltage and the injected
current, `det_out` and `bb_out`. Every state is a `ddt`, and the model has
no events.

```
dA/dt           = (w0/2Q) (R I1(A) - A + R G_inj E cos phi),  R I1(A) - A = -k (A - A0)
dphi/dt         = (w0 - wc) - (w0/2Q) (R G_inj E / A) sin phi
tau_d d(det)/dt = D(A) - det,  D(A) = d0 + d1 (A - A0) + d2 (A - A0)^2
bb              = G s^2 / ((s + wl1) (s + wl2)) / (1 + s/wh) applied to det - d0
```

`bb_out` follows the last line around its quiescent level and is held
smoothly (a tanh on each side) within the range that the baseband's output
stage reaches. The injection stage drives `outp` alone, so only half of the
current into `outp` is differential: G_inj is (i_outp - i_outn) / (2 E),
taken with both outputs of `inj` held at the tank's DC level, and A, R and
I1 are all differential.

The command bench `model` (`benches/model.py`) fits every parameter on
block runs of the same netlists that signoff simulates, with the core
extracted, and then runs the transistor OOK of the `ook` bench and the
model with the same stimulus. Its rows are at tt only, so signoff runs it
once. It took 7.2 minutes of wall time in the CI run.

| parameter | block run | value at tt |
|---|---|---|
| w0 (`f0_ghz`), A0 (`a0_v`) | the core with its bias, free-running, over 0.35 to 0.45 us | 2.4025 GHz, 0.486 V |
| R (`r_tank_ohm`) | `.ac` of the tank with the oscillator's tail off | 1304 ohm |
| w0/2Q (`half_bandwidth_mhz`), k (`recovery_slope`) | the running core pulled by a test current across the tank at f0: the amplitude step gives R/k and the recovery after it gives (w0/2Q) k | 144.4 MHz (Q 8.3), 0.868 |
| G_inj (`g_inj_us`) | `.ac` of `inj` through its match at f0, both outputs held at the tank's level | 1038 uS |
| D(A), tau_d (`det_level_v`, `det_slope`, `det_curvature_per_v`, `tau_det_ns`) | the detector on the running tank, pulled to three amplitudes | 0.789 V, 0.379, 0.245 /V, 78 ns |
| G, wl1, wl2, wh (`gain_db`, `f_low1_khz`, `f_low2_khz`, `f_high_khz`) | `.ac` of `bb` driven by the detector | 29.6 dB, 1.73 kHz, 2.30 kHz, 26.5 MHz |
| output range (`bb_quiescent_v`, `bb_high_v`, `bb_low_v`) | `bb` driven through steps of the detector in a transient | 0.596 V, from -0.022 to 1.006 V |

The model is never adjusted to the transistor OOK that it is compared with.
The comparison in the CI run:

| figure | transistors | model |
|---|---|---|
| single-ended amplitude step (`amp_step_transistor_mv`, `amp_step_model_mv`) | 15.68 mV | 15.31 mV |
| detector step (`det_step_transistor_mv`, `det_step_model_mv`) | 11.76 mV | 11.72 mV |
| swing (`swing_transistor_mv`, `swing_model_mv`) | 352.2 mV | 351.0 mV |
| error of the model's swing (`ook_error_db`) | | 0.03 dB |

The bench prints the lock range at -30 dBm beside them, 16.08 MHz in all
(`lock_range_mhz`, 8.04 MHz each side of f0), from G_inj of 1038 uS. The
`ook` bench sets its carrier to the frequency over cycles 80 to 100 of a
short free-running run (2.4011 GHz), while the oscillator is still about
1.4 MHz under its settled frequency. The model gets the same carrier,
1.42 MHz under its own f0.

For FSK with 1 MHz deviation the bench places the free-running frequency
half a lock range (8.04 MHz) under the centre of the two tones. The inner
tone then lies inside the lock range and pulls the oscillator, and the
outer tone lies outside it. The detector step between the tones is
`fsk_uv`, 5350 uV. With the free-running frequency on the inner tone
instead, both tones lock, and the step is only 433 uV
(`fsk_on_tone_uv`), under the 600 uV stretch row.

The bench also writes three records for the datasheet: swing against the
carrier offset from -5 to +5 MHz, swing and `bb_out` against the input power
from -60 to -20 dBm, and a Manchester pattern of 16 bits at 100 kbit/s. The
datasheet gives the baseband's output range from the power sweep.

`make model-check` runs the transistor OOK at two more points beside the
model, outside CI. Its run on revision 414d70c (20.5 CPU-minutes) gave:

| case | transistors | model | error |
|---|---|---|---|
| carrier 2 MHz above the `ook` bench's carrier (0.59 MHz above the settled f0) | 369.6 mV | 355.7 mV | 0.33 dB |
| -45 dBm | 47.1 mV | 42.2 mV | 0.97 dB |

The model's response to the carrier offset is symmetric about f0, while
the transistors' is not: their swing is 4.9% higher at +0.59 MHz than at
-1.42 MHz, against 1.3% in the model. The model also keeps its phase from
one mark to the next, so it does not show the dip of the tank amplitude
for about 60 ns at the start of each mark that the transistors show.

## Wake-up logic

`wake_top` in `rtl/` duty-cycles the receiver and looks for a wake-up
signature in its sliced baseband. It joins `wake_ctrl`, which makes `en`,
`settle` and `listen`, and `wake_corr`, the signature correlator. It runs
from one 1.6 MHz clock with an asynchronous active-low reset and has 64
flops. The slicer that turns `bb_out` into `bb_sliced` is not part of the
macro.

| port | direction | width | function |
|---|---|---|---|
| `clock` | in | 1 | 1.6 MHz clock |
| `reset_n` | in | 1 | asynchronous reset, active low |
| `bb_sliced` | in | 1 | sliced baseband, high in mark, synchronised inside by two flops |
| `period` | in | 16 | duty-cycle period in clock cycles |
| `on_time` | in | 16 | on-time in clock cycles; `period` or more keeps `en` high |
| `signature` | in | 32 | chips of the signature, the first chip sent in bit 31 |
| `allowance` | in | 6 | most chip errors that still wake |
| `en` | out | 1 | receiver enable, to the `en` pin |
| `settle` | out | 1 | high for the first 5 cycles (3.1 us) of each on-time, to the `settle` pin |
| `listen` | out | 1 | high from the fall of `settle` to the end of the on-time |
| `wake` | out | 1 | high from a match to the end of its listen window |

Every output comes from a flop except `wake`, which is its match flop gated
by `listen`. After reset the logic is in its on-phase, so `en` and `settle`
rise on the first clock edge. `settle` falls 5 cycles later and `listen`
rises with that edge. `en` and `listen` fall after `on_time` cycles, and the
next on-phase starts `period` cycles after the last.

The correlator samples `bb_sliced` at 1.6 MHz, eight samples a chip at
200 kchip/s, which is 100 kbit/s in Manchester code. Each edge of the data
starts a chip, and the fifth sample of the chip, its centre, is shifted into
a 32-chip register. Manchester code has an edge at least every two chips,
so the sampling stays near the centres. Once 32 chips have arrived inside
the window, `wake` rises on the first chip at which at most `allowance`
chips differ from `signature`, and it stays high until `listen` falls. The
register is cleared outside `listen`, so a wake needs the whole signature
inside one window.

`flow/run.py` takes `wake_top` through the stock OpenROAD flow for
ihp-sg13g2 with `flow/config.mk` and `flow/constraint.sdc` (a 1.6 MHz clock
and a 5% derate), on two threads with a fixed seed, and times the routed
block with its extracted parasitics at the kit's slow and fast corners. The
command bench `flow` runs it in signoff and prints the worst slack of the
two corners. In the CI run it routed 827 cells with no violation. Note
that the kit's standard cells are characterised at 1.08 V and 125 C (slow)
and 1.32 V and -40 C (fast), so neither corner is at the macro's own
supply of 0.9 to 1.1 V. With a setup slack of about 495 ns in a 625 ns
period, the logic has a wide margin for the lower supply, but no timing is
given at it. `make flow` runs the same script outside signoff and draws
`doc/logic_layout.png`.

![Wake-up logic after the stock flow](doc/logic_layout.png)

## Blocks

| cell | source | contents |
|---|---|---|
| `rustle` | `spice/rustle.spice` | top level, with the lumped coil, match inductor and route loads of `spice/lumped.spice` |
| `core` | `xschem/core.sch`, drawn by `layout/core.tcl` | `osc` and `det` |
| `osc` | `xschem/osc.sch` | cross-coupled pair, 1:20 tail mirror, NMOS varactors, fixed MIM and 4-bit MIM bank |
| `det` | `xschem/det.sch` | source-coupled detector pair, 1:2 tail mirror, 5 pF filter MIM in four units |
| `inj` | `xschem/inj.sch` | DC-blocking MIM, L match with rppd termination, cascoded injection device, balance dummy |
| `bb` | `xschem/bb.sch` | two AC-coupled common-source stages with rppd loads and settle switches |
| `bias` | `xschem/bias.sch` | reference mirror, enable, PMOS branch currents to every block, detector one-shot |

Each schematic gives the reason for each device size beside the device. The
Makefile netlists them into `build/netlist/`.

## Verification

The benches are plain ngspice decks in `benches/`, each with a Python post
script that prints its figures through the measurement package in `measure/`.
Every receiver deck includes `spice/rustle.spice` and drives the whole
receiver through `benches/harness.inc`, which feeds every input through a
source impedance with real edges and loads `bb_out` with 1 pF.

| bench | analysis | figures |
|---|---|---|
| `tune` | every code at both ends of `vtune`, 15 ns each, started near its amplitude; a point counts only where it sustains | `covered_pct`, `f_min_ghz`, `f_max_ghz`, `switch_low_v` |
| `startup` | 2.5 us from `en` at code 15 and the largest varactor capacitance, seeded by the tank's thermal noise, with `en` and `settle` from `wake_ctrl` | `t90_us`, `peak_vds_v` |
| `model` | command bench: block runs fit the envelope model at tt, then the transistor OOK and the model run the same stimulus | `ook_error_db`, `fsk_uv`, every parameter |
| `logic` | command bench: the wake-up logic around the receiver model in eight cases, and the reset test | `failures`, `reset_unknowns` |
| `flow` | command bench: the stock OpenROAD flow on `wake_top`, timed at the slow and fast corners | `route_violations`, `setup_slack_ns`, `hold_slack_ns` |
| `ook` | free-running frequency, then 0.5 us settle, 0.5 us space and 0.5 us mark at -30 dBm with the carrier at that frequency; `.ac` and `.noise` | `swing_mv`, `snr`, `power_mw`, `peak_vds_v`, `space_amp_mv`, `inj_ua` |
| `bb` | `.ac` of the baseband driven by the drawn detector, in a test chain beside the receiver | `f_low_khz`, `f_high_khz` |
| `s11` | `.ac` at `rf_in` at the operating point, S11 by scikit-rf | `s11_db` |
| `core_tune` | the tune sweep of the core alone, with its next stages as loads | `covered_pct`, `f_min_ghz`, `f_max_ghz` |
| `core_tank` | the capacitors of the extracted core, read from its netlist | `tank_ff`, `added_ff` |

The start-up bench runs the logic in the transistor run. A 1.6 MHz clock
with 0.2 ns edges and a reset, each through 1 kohm, drive `wake_ctrl` in
ngspice's `d_cosim` under Icarus, and its `en` and `settle` reach the
receiver through `dac_bridge` outputs with 0.2 ns edges and the harness's
1 kohm source resistance. `en` rises on the first clock edge after reset,
at 10 ns. The post script takes the enable edge from the saved `en` pin
crossing vdd/2, checks that the run lasts 2.5 us past it, and measures t90
from it. The other receiver benches drive `en` and `settle` from fixed edges
in `benches/enable.inc`. In the CI run, `en` crossed vdd/2 at 10.24 ns at
every corner, and t90 and the peak Vds are those of the Results.

signoff runs every bench at tt, ss_cold and ff_hot, and the OOK bench also at
8 fixed-seed mismatch samples at tt. Benches probe the core's inner nets by
the names that the extraction gives them (`x_core.x_osc_tail`), listed in
`benches/tank.py`.

The supply and temperature ranges also allow the locked corners apart, so
`make crossings` runs every bench once more, outside CI, at six crossings:
slow and cold at 1.1 V, slow and hot at 0.9 V, fast and hot at 0.9 V, fast
and cold at 1.1 V, and each process corner with the other passives. It uses
`runs/outside.toml`, which includes the locked rows, so signoff judges every
figure, and `runs/crossings.py` writes the figures and verdicts into
`doc/crossings.rst`. In its run on revision cc50f5e, with the extracted
core, no row was missed. The narrowest band edge margins there are 62 MHz
over 2.48 GHz with ff transistors and wcs passives and 108 MHz under
2.40 GHz with ss transistors and bcs passives, and the slowest run, the OOK
bench, took 10.5 CPU-minutes.

The off switch nodes of the MIM bank swing below ground with the tank, which
biases their junctions to the substrate slightly forward. The tune bench
prints the lowest voltage that they reach, over every code and both ends of
`vtune`, as `switch_low_v`. It is -0.284 V at tt and -0.298 V at its lowest,
slow and cold at 1.1 V.

A bench fails a dead oscillator. The least amplitude that counts is 80 mV
single-ended. The OOK bench exits with an error when the space amplitude is
below it, and the start-up bench prints the whole run length as t90 when the
final amplitude is below it.

### Logic bench

The command bench `logic` (`benches/logic.py`) checks the wake-up logic
around the receiver model. Each case is one ngspice run of the model's OSDI
with the parameters in `model/receiver_tt.spice`, which the model bench's
make target writes from its run at tt. A PWL source gives the carrier's EMF
envelope at the model's input, 20 mV (-30 dBm) in mark with 20 ns edges. A
bench slicer compares `bb` with its running mean (100 kohm and 200 pF,
20 us) plus 10 mV, so that it reads space when no carrier comes. The logic
runs in `d_cosim` under Icarus through `benches/wake_bench.sv`, with one
input and one output vector and its settings as plusargs, from a 1.6 MHz
clock and a reset with real edges.

The cases and settings are in `tests/cases/logic.toml`. The period is 1024
cycles (640 us), the on-time 480 cycles (300 us), the signature 96666a56,
which is the Manchester code of the bits 9571 (hexadecimal), and the
allowance 3 chips. Each transmission starts with a preamble of eight zero
bits, and the signature differs from every other alignment of preamble,
signature and silence in at least 14 chips.

| case | input | passes when |
|---|---|---|
| `signature_wakes` | preamble and signature at -30 dBm | `wake` rises between one chip before and two chips after the last chip ends |
| `allowed_errors_wake` | chips 5, 16 and 27 of the signature inverted | as above |
| `one_error_too_many_stays` | chip 10 inverted as well | no wake |
| `random_data_stays` | 28 random bits, seed 1 | no wake |
| `no_carrier_stays` | no carrier | no wake |
| `offset_1mhz_wakes` | the signature with the carrier 1 MHz above the free-running frequency | as the first case |
| `outside_listen_stays` | the signature, its last chip ending one chip after `listen` falls | no wake |
| `duty_cycle` | no carrier, for one whole period | every edge of `en`, `settle` and `listen` within 20 ns of its clock edge |

In every case `wake` must never be high outside `listen`. The bench reports
each case as it runs, names each failed case, and prints their count as
`failures`. A case that fails stays in the list.

`model/receiver_tt.spice` was written by `make model-params` from the model
bench's run at revision 38e3bf8. Its parameters are identical to those that
the model bench fitted in the CI run. In the CI run every case of the logic
bench was met (`failures` 0). `wake` rose at 270.00 us in the three waking
cases, 0.30 us before the last chip ended, and the bench took 31 s of wall
time. With the correlator fault planted, only `allowed_errors_wake` failed.

The reset test (`benches/wake_reset.sv`) runs in vvp alone. It resets
`wake_top` from all-X and from random states of every flop with seeds 1 to
5, each time with a reset pulse between clock edges, and then runs 600
cycles with random data. It counts each output that is X or Z during reset
or after it, and the bench prints that count as `reset_unknowns`. It was 0
in the CI run.

### Faults

Four planted faults are built, each a patch in `tests/faults/` that signoff
applies to a copy of the project, and each must fail its row.

| fault | slip | must fail |
|---|---|---|
| `bb_coupling_small.patch` | the first baseband coupling MIM a thousand times too small | `baseband_lower_corner` |
| `inj_dc_block_small.patch` | the 2 pF DC-blocking MIM of `inj` a thousand times too small | `swing_typical` |
| `detector_via_open.patch` | one Via2 of the detector pair left out of `layout/core.tcl` | LVS of the core |
| `correlator_off_by_one.patch` | the correlator takes its allowance as a strict bound | `logic_bench` |

The model is fitted on the blocks of the copy, so a slip that a block run
sees moves the model with it, and `model_agreement` cannot catch it. The
slip in `inj` is therefore aimed at the transistor swing at tt. The model
bench, run once by hand on a patched copy at revision 414d70c, showed the
model moving with it: G_inj fell to 3.97 uS and the lock range to
0.061 MHz, the model's swing fell from 351 to 0.77 mV and the transistors'
to 1.26 mV, and `fsk_uv` fell from 5350 to 31 uV.

The design review of the plan is kept in `doc/design_review.rst`, and every
design failure met on the way in `doc/failures.rst`.

## CI

`.ci/run` installs the Python packages, checks that the tools, the kit and
the stock flow are present, and calls `make test`. The CI run whose figures
are given above, on revision bc2a71c, took 1829 s (30.5 minutes) of wall
time on 8 cores, with signoff running the benches, corners and mismatch
samples side by side. The drawn core's configuration took under 3 minutes
of it: DRC 13 s, LVS and extraction 4 s, and its benches 114 s. The
receiver's benches took 1276 s and its three faults 417 s. A second run,
on revision 0a353f8, took 1841 s and gave the same figures.

Most of the time goes to the eleven OOK runs, at three corners and eight
mismatch samples, which ran in two waves with every core busy (7.4
CPU-minutes alone at tt). The start-up bench took 6.5 minutes at tt with
the logic in `d_cosim`. The model bench, which starts after the OOK runs,
took 7.2 minutes with its transistor OOK and its block runs side by side,
the flow bench 3.6 minutes and the logic bench 31 s. The faults run after
the benches, and the slip in `inj` reruns the OOK bench at tt alone, which
sets their 417 s. The extracted core costs no more than the schematic did,
because it is simulated with its fingers merged; with one instance for each
finger the tune run of the core took 4.6 times as long.
