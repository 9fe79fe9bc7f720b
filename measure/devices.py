"""Terminal voltages of every device."""

import os

import numpy as np

from . import MeasureError, vds

# Models counted as MOS devices
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Nets that ngspice names as ground
GROUND = ("0", "gnd")


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist, as name to (ports, element lines)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no subcircuit open")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return cells


def instance(line):
    """(name, nodes, subcircuit) of an X line, parameters left out."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2 or not words[0].lower().startswith("x"):
        raise MeasureError(f"not an instance line: {line}")
    return words[0], words[1:-1], words[-1]


def mos_devices(cells, cell):
    """(name, drain, gate, source) of every MOS device in one subcircuit."""
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in cells[cell][1]:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model = instance(line)
        if model.lower() not in MOS_MODELS:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{cell}: {name} has {len(nodes)} nodes, not four")
        devices.append((name, nodes[0], nodes[1], nodes[2]))
    if not devices:
        raise MeasureError(f"no MOS device in {cell}")
    return devices


def net_map(cells, cell, nodes, prefix, outer):
    """Vector name of every net of one instance of a subcircuit.

    `nodes` are the instance's nodes in port order, `prefix` is its path
    (such as x_dut.x_core.) and `outer` maps a net of the level above to its
    vector name. Inner nets take the prefix. Returns a function of a net.
    """
    ports = cells[cell][0]
    if len(ports) != len(nodes):
        raise MeasureError(f"{cell} has {len(ports)} ports, its instance {len(nodes)} nodes")
    ports_to_outer = {port.lower(): outer(node) for port, node in zip(ports, nodes)}

    def name(net):
        key = net.lower()
        if key in ports_to_outer:
            return ports_to_outer[key]
        return f"v({prefix}{key})"

    return name


def top_net(net):
    """Vector name of a net of the bench itself."""
    key = net.lower()
    return None if key in GROUND else f"v({key})"


def find_instance(cells, parent, name):
    """Nodes and subcircuit of a named instance inside a subcircuit."""
    if parent not in cells:
        raise MeasureError(f"no subcircuit {parent} in the netlist")
    for line in cells[parent][1]:
        if line.split()[0].lower() == name.lower():
            _, nodes, cell = instance(line)
            return nodes, cell
    raise MeasureError(f"no instance {name} in {parent}")


def receiver_devices(cells, bench_instance, blocks):
    """Devices of the listed blocks of the receiver, with vector names.

    `bench_instance` is the bench's line that places the receiver, and
    `blocks` the instance names inside it (such as x_core and x_bias).
    Returns (device, drain, gate, source) with each terminal a vector name,
    or None for ground.
    """
    dut, dut_nodes, top = instance(bench_instance)
    receiver = net_map(cells, top, dut_nodes, f"{dut.lower()}.", top_net)
    listed = []
    for block in blocks:
        nodes, cell = find_instance(cells, top, block)
        inside = net_map(cells, cell, nodes, f"{dut.lower()}.{block.lower()}.", receiver)
        for name, drain, gate, source in mos_devices(cells, cell):
            listed.append((f"{block}.{name}", inside(drain), inside(gate), inside(source)))
    return listed


def required(devices):
    """Every vector that the device list reads, each once, in order."""
    names = []
    for _, *terminals in devices:
        for terminal in terminals:
            if terminal is not None and terminal not in names:
                names.append(terminal)
    return names


def worst_voltage(data, devices):
    """Largest |Vgs|, |Vgd| or |Vds| over the devices and the whole table.

    Returns (volts, device, pair). A vector that the table lacks raises
    MeasureError, so that a device is never left out unseen.
    """
    if not devices:
        raise MeasureError("no devices listed")
    missing = [name for name in required(devices) if name not in data]
    if missing:
        raise MeasureError(f"the run saved no {', '.join(missing)}")
    broken = [name for name in required(devices) if not np.all(np.isfinite(data[name]))]
    if broken:
        raise MeasureError(f"the run saved values that are not finite in {', '.join(broken)}")

    # Take every terminal pair as a pair for the peak of measure.vds
    # A terminal on ground is a fixed level of 0 V there.
    labelled = {}
    for device, drain, gate, source in devices:
        for pair, (one, other) in (("gs", (gate, source)), ("gd", (gate, drain)), ("ds", (drain, source))):
            labelled[f"{device} V{pair}"] = (device, pair, 0.0 if one is None else one,
                                              0.0 if other is None else other)
    volts, name = vds.peak_vds(data, [(label, one, other)
                                      for label, (_, _, one, other) in labelled.items()])
    device, pair, _, _ = labelled[name]
    return volts, device, pair


def from_run(folder, blocks, bench_instance="x_dut"):
    """Devices of the listed blocks as a signoff run folder simulated them.

    The run's cells.spice holds the listed cells and its run.sp the levels
    above, with the bench's line that places the receiver.
    """
    texts = []
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        with open(path) as handle:
            texts.append(handle.read())
    cells = subcircuits("\n".join(texts))
    placed = [line for line in logical_lines(texts[1])
              if line.split()[0].lower() == bench_instance]
    if len(placed) != 1:
        raise MeasureError(f"run.sp places {bench_instance} {len(placed)} times")
    return receiver_devices(cells, placed[0], blocks)
