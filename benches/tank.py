"""Devices on the tank."""

# Probe path of the receiver in the harness
DUT = "x_dut."

# Both sides of each bank switch, by the bank bit on its gate, named as the
# extracted core names them inside the receiver
SWITCHES = [(bit, f"x_core.x_osc_switch{bit}_plus", f"x_core.x_osc_switch{bit}_minus")
            for bit in range(4)]

# Drain and source nodes of each device whose drain-source voltage the
# tank swings, inside the receiver; vdd is the harness supply
DEVICES = [
    ("pair plus", "outp", "x_core.x_osc_tail"),
    ("pair minus", "outn", "x_core.x_osc_tail"),
    ("injection cascode", "outp", "x_inj.cascode_p"),
    ("dummy cascode", "outn", "x_inj.cascode_n"),
] + [(f"bank switch {bit}", plus, minus) for bit, plus, minus in SWITCHES] + [
    ("detector plus", "vdd", "det_out"),
    ("detector minus", "vdd", "det_out"),
]


def vector(node, dut=DUT):
    """Name of a node's voltage in a wrdata table."""
    return "v(vdd)" if node == "vdd" else f"v({dut}{node})"


def vectors(dut=DUT):
    """Every node voltage the list needs, each once."""
    names = []
    for _, drain, source in DEVICES:
        for node in (drain, source):
            if vector(node, dut) not in names:
                names.append(vector(node, dut))
    return names


def pairs(dut=DUT):
    """(name, drain column, source column) for measure.vds.peak_vds."""
    return [(name, vector(drain, dut), vector(source, dut)) for name, drain, source in DEVICES]


def switch_vectors(dut=DUT):
    """Voltage names of every bank switch node."""
    return [vector(node, dut) for _, plus, minus in SWITCHES for node in (plus, minus)]


def off_switch_vectors(code, dut=DUT):
    """Voltage names of the switch nodes whose bank bit the code leaves off."""
    return [vector(node, dut) for bit, plus, minus in SWITCHES
            if not (code >> bit) & 1 for node in (plus, minus)]
