"""Devices on the tank."""

# Both sides of each bank switch, by the bank bit on its gate
SWITCHES = [
    (0, "x_dut.x_core.x_osc.switch0_plus", "x_dut.x_core.x_osc.switch0_minus"),
    (1, "x_dut.x_core.x_osc.switch1_plus", "x_dut.x_core.x_osc.switch1_minus"),
    (2, "x_dut.x_core.x_osc.switch2_plus", "x_dut.x_core.x_osc.switch2_minus"),
    (3, "x_dut.x_core.x_osc.switch3_plus", "x_dut.x_core.x_osc.switch3_minus"),
]

# Drain and source nodes of each device whose drain-source voltage the
# tank swings, as probed through the harness instance x_dut
DEVICES = [
    ("pair plus", "x_dut.outp", "x_dut.x_core.x_osc.tail"),
    ("pair minus", "x_dut.outn", "x_dut.x_core.x_osc.tail"),
    ("injection cascode", "x_dut.outp", "x_dut.x_inj.cascode_p"),
    ("dummy cascode", "x_dut.outn", "x_dut.x_inj.cascode_n"),
] + [(f"bank switch {bit}", plus, minus) for bit, plus, minus in SWITCHES] + [
    ("detector plus", "vdd", "x_dut.det_out"),
    ("detector minus", "vdd", "x_dut.det_out"),
]


def vector(node):
    """Name of a node's voltage in a wrdata table."""
    return f"v({node})"


def vectors():
    """Every node voltage the list needs, each once."""
    names = []
    for _, drain, source in DEVICES:
        for node in (drain, source):
            if vector(node) not in names:
                names.append(vector(node))
    return names


def pairs():
    """(name, drain column, source column) for measure.vds.peak_vds."""
    return [(name, vector(drain), vector(source)) for name, drain, source in DEVICES]


def switch_vectors():
    """Voltage names of every bank switch node."""
    return [vector(node) for _, plus, minus in SWITCHES for node in (plus, minus)]


def off_switch_vectors(code):
    """Voltage names of the switch nodes whose bank bit the code leaves off."""
    return [vector(node) for bit, plus, minus in SWITCHES
            if not (code >> bit) & 1 for node in (plus, minus)]
