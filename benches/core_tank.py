"""Tank capacitance of the extracted core"""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure.netlist import capacitors, differential  # noqa: E402
from measure.report import figure, progress, run  # noqa: E402

# Wire load on each tank node that the drawn core replaced, 27.3 fF in the
# schematic receiver less the 8 fF of route that stays outside the core
REPLACED_FF = 19.3


def main():
    path = os.environ["SIGNOFF_NETLIST"]

    # Read every capacitor of the core
    progress(f"reading {path}")
    with open(path) as handle:
        found = capacitors(handle.read())
    progress(f"{len(found)} net pairs with capacitance")

    # Differential load of the tank
    plus, minus, coupling, load = differential(found, "outp", "outn")
    figure("outp_ground_ff", plus * 1e15)
    figure("outn_ground_ff", minus * 1e15)
    figure("coupling_ff", coupling * 1e15)
    figure("tank_ff", load * 1e15)
    figure("added_ff", load * 1e15 - REPLACED_FF / 2)


if __name__ == "__main__":
    run("core_tank", main)
