"""Settling from enable"""

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.oscillation import rising_crossings  # noqa: E402
from measure.report import figure, progress, run  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.waveform import movement, settling_time, window_mean  # noqa: E402

TOLERANCE = 5e-3
DETECTOR_TOLERANCE = 0.2e-3
FINAL = 0.5e-6

# Movement from 0.5 us after settle falls to the end, and what the slicer takes
# The slicer tolerates 1 mV at bb_out, which is 0.02% of the tail.
MOVEMENT_START = 0.5e-6
BB_LIMIT_MV = 1.0
TAIL_LIMIT_PCT = 0.02

# Averages that drop the tank's ripple
# The coil's centre tap carries about 1 mA of the tank's ripple at twice its
# frequency, which a single 0.5 us mean leaves at about 0.15 uA, twice what
# the slicer takes. Each waveform is therefore averaged twice, over 0.25 us
# for the tail and 25 ns for bb_out, which leaves no ripple that counts and
# keeps bb_out's 3 MHz band.
TAIL_WINDOW = 0.25e-6
BB_WINDOW = 25e-9

# Coil halves and injection device
COIL = ["i(l.x_dut.x_coil.l_plus)", "i(l.x_dut.x_coil.l_minus)"]
INJECTION = "@n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids]"


# Share of vdd at which en's edge counts as started
EDGE_START = 0.05

# Least swing of the coil's differential current that counts as oscillation
# The tank at rest carries under 0.01 mA; running, it carries several mA.
RUNNING_MA = 0.1


def first_crossing(time, value, level):
    """Time at which a waveform first rises through a level."""
    crossings = rising_crossings(time, value - level)
    if crossings.size == 0:
        raise MeasureError(f"no crossing of {level:.3g} V")
    return crossings[0]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the run
    progress("reading settle_tran.txt")
    tran = read_table(os.path.join(folder, "settle_tran.txt"),
                      ["time", "v(bb_out)", "v(x_dut.det_out)", "v(en)", "v(settle)", "v(vdd)",
                       "i(v_supply)"] + COIL + [INJECTION])
    time, out, detector = tran["time"], tran["v(bb_out)"], tran["v(x_dut.det_out)"]

    # Take both edges from the saved pins
    # en is taken where its edge starts, as the logic counts settle from it,
    # so a slow en edge does not shorten the settle time read here.
    enabled = first_crossing(time, tran["v(en)"], EDGE_START * vdd)
    released = first_crossing(time, -tran["v(settle)"], -vdd / 2)
    progress(f"en rises at {enabled * 1e6:.3f} us, settle falls at {released * 1e6:.3f} us, "
             f"the run ends at {time[-1] * 1e6:.3f} us")
    figure("settle_us", (released - enabled) * 1e6)

    # Final levels over the end of the run
    final = window_mean(time, out, time[-1] - FINAL, time[-1])
    detector_final = window_mean(time, detector, time[-1] - FINAL, time[-1])
    figure("bb_final_v", final)
    figure("det_final_v", detector_final)

    # Detector left over when settle falls
    figure("det_left_mv", (np.interp(released, time, detector) - detector_final) * 1e3)
    figure("det_ready_us", settling_time(time, detector, enabled, DETECTOR_TOLERANCE,
                                         detector_final) * 1e6)

    # Tank running at the end of the run
    # A tank at rest leaves the detector and the tail at their quiet levels,
    # which are not what the sniff window sees, so the run fails.
    ending = time >= time[-1] - FINAL
    swing = np.ptp(tran[COIL[0]][ending] - tran[COIL[1]][ending]) * 1e3
    figure("tank_swing_ma", swing)
    if swing < RUNNING_MA:
        raise MeasureError(f"the tank is at rest at the end of the run: its coil current swings "
                           f"{swing:.4f} mA, under {RUNNING_MA} mA")

    # Baseband ready after settle falls
    # bb_out that stays within the tolerance from settle's fall on is ready
    # at once.
    after = time >= released
    if np.all(np.abs(out[after] - final) <= TOLERANCE):
        progress("bb_out stays within the tolerance of its final level from settle's fall on")
        figure("ready_us", 0.0)
    else:
        figure("ready_us", settling_time(time, out, released, TOLERANCE, final) * 1e6)

    # Tail: the centre tap's current less the injection device's
    tail = -(tran[COIL[0]] + tran[COIL[1]]) - tran[INJECTION]
    start, stop = released + MOVEMENT_START, time[-1]
    if stop <= start:
        raise MeasureError(f"the run ends {(stop - released) * 1e6:.3f} us after settle falls, "
                           f"before the movement window opens at {MOVEMENT_START * 1e6:.1f} us")
    tail_mean = window_mean(time, tail, start, stop)
    figure("tail_ua", tail_mean * 1e6)
    figure("supply_ua", -window_mean(time, tran["i(v_supply)"], start, stop) * 1e6)

    # Movement from 0.5 us after settle falls to the end
    progress(f"movement from {start * 1e6:.3f} to {stop * 1e6:.3f} us, averaged twice over "
             f"{BB_WINDOW * 1e9:.0f} ns for bb_out and {TAIL_WINDOW * 1e6:.2f} us for the tail")
    bb_move = movement(time, out, start, stop, BB_WINDOW) * 1e3
    tail_move = movement(time, tail, start, stop, TAIL_WINDOW)
    tail_move_pct = tail_move / tail_mean * 100
    figure("bb_move_mv", bb_move)
    figure("tail_move_ua", tail_move * 1e6)
    figure("tail_move_pct", tail_move_pct)
    figure("vdd_move_mv", movement(time, tran["v(vdd)"], start, stop, BB_WINDOW) * 1e3)

    # Judge against what the slicer takes
    holds = bb_move <= BB_LIMIT_MV and tail_move_pct <= TAIL_LIMIT_PCT
    progress(f"settle of {(released - enabled) * 1e6:.3f} us "
             + ("holds" if holds else "does not hold")
             + f": bb_out moves {bb_move:.3f} mV against {BB_LIMIT_MV} mV, the tail "
             f"{tail_move_pct:.4f}% against {TAIL_LIMIT_PCT}%")
    figure("holds", int(holds))


if __name__ == "__main__":
    run("settle", main)
