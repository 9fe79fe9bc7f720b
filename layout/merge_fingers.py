"""Merge the fingers of an extracted netlist"""

import re
import sys

# Kit transistors, which Magic writes one finger at a time
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Parameters that belong to one side of the channel
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    """A netlist line that cannot be read."""


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def multiplier(text):
    """Value of an m parameter, which must be a whole number."""
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"multiplier {text} is not a number")
    if value <= 0 or value != int(value):
        raise NetlistError(f"multiplier {text} is not a whole number of fingers")
    return int(value)


def parse_transistor(line):
    """Nodes, model and parameters of one transistor instance, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    models = [i for i, token in enumerate(tokens) if token in TRANSISTORS]
    if not models:
        return None
    if models[0] != 5:
        raise NetlistError(f"transistor without four nodes: {line}")
    params = {}
    for token in tokens[6:]:
        match = re.fullmatch(r"([A-Za-z_]+)=(\S+)", token)
        if not match:
            raise NetlistError(f"unreadable parameter {token!r} in: {line}")
        params[match.group(1).lower()] = match.group(2)
    count = multiplier(params.pop("m", "1"))
    drain, gate, source, bulk = tokens[1:5]

    # Put the lower-named terminal first, so mirrored fingers compare equal
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return tokens[0], (drain, gate, source, bulk), tokens[5], params, count


def merge(text):
    """Netlist text with parallel equal fingers joined into one instance with m."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    # Group equal fingers, keeping the place of the first of each group
    groups = {}
    output = []
    for line in lines:
        device = parse_transistor(line)
        if device is None:
            output.append(line)
            continue
        name, nodes, model, params, count = device
        key = (nodes, model, tuple(sorted(params.items())))
        if key in groups:
            groups[key][1] += count
        else:
            groups[key] = [name, count]
            output.append(key)

    # Write each group once
    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        nodes, model, params = item
        name, count = groups[item]
        fields = [name, *nodes, model] + [f"{key}={value}" for key, value in params]
        merged.append(" ".join(fields + [f"m={count}"]))
    return "\n".join(merged) + "\n", sum(count for _, count in groups.values()), len(groups)


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    try:
        merged, fingers, devices = merge(text)
    except NetlistError as error:
        sys.exit(f"{source}: {error}")
    with open(target, "w") as handle:
        handle.write(merged)
    print(f"{target}: {fingers} transistor fingers merged into {devices} instances", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
