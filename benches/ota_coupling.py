"""Capacitance between the OTA's inverting input and the lines around it, from the extracted netlist."""

import os
import re
import sys

CELL = "ota"

# printed name, then the two nets
PAIRS = [
    ("c_inn_out_ff", "inn", "out"),
    ("c_rfsh_inn_ff", "rfsh", "inn"),
    ("c_rfsh_b_inn_ff", "rfsh_b", "inn"),
]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"capacitor value '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def cell_lines(path, cell):
    """The lines of the cell's subcircuit, with continuations joined and comments dropped."""
    with open(path) as netlist:
        lines = []
        for raw in netlist:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    inside = None
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = words[2:]
        elif keyword == ".ends" and inside is not None:
            return inside, body
        elif inside is not None:
            body.append(words)
    raise NetlistError(f"{path} holds no complete subcircuit {cell}")


def couplings(path, cell=CELL):
    ports, body = cell_lines(path, cell)
    nets = set(ports)
    total = {}
    for words in body:
        if words[0][0] in "*.":
            continue
        # terminals run up to the value or model, which is the last word before any parameter
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        nets.update(terminals)
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line '{' '.join(words)}' has no value")
        value = farads(words[3])
        key = frozenset(words[1:3])
        total[key] = total.get(key, 0.0) + value
    for net in {net for _, first, second in PAIRS for net in (first, second)}:
        if net not in nets:
            raise NetlistError(f"{path}: net {net} is not in {cell}")
    # A netlist without wiring capacitance would read zero on every pair, so that is an error.
    on_inn = sum(value for key, value in total.items() if "inn" in key and len(key) == 2)
    if on_inn == 0:
        raise NetlistError(f"{path}: no capacitor touches inn, so {cell} carries no wiring capacitance")
    figures = []
    for name, first, second in PAIRS:
        figures.append((name, total.get(frozenset((first, second)), 0.0) * 1e15))
    figures.append(("c_inn_total_ff", on_inn * 1e15))
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("error: give the extracted netlist, or run under signoff with SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        figures = couplings(path)
    except (OSError, NetlistError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
