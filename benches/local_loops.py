#!/usr/bin/env python3
"""Phase margins of the OTA's local loops, each broken at its high-impedance node."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE_CONTROL = ROOT / "benches" / "loop_probe.ctl"
CORE = ROOT / "spice" / "gribuf_core.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"
CORE_INPUTS = ROOT / "benches" / "core_inputs.inc"

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

# name, loop node, drain of the device(s) whose gate is broken off that node
LOOPS = (
    ("ncell", "w_n", "v_n"),
    ("pcell", "w_p", "v_p"),
    ("nfold", "gn", "fn"),
    ("pfold", "gp", "fp"),
)

# The OTA's instance in gribuf_core. The main loop is broken at its inverting input (sum), the
# local loops inside the OTA that it names.
OTA_LINE = "xota vdd vss vref sum out vbp vcn vcnr vcpr rfsh_h rfsh_hb fn fp ota"
CORE_PORTS = ("vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half "
              "code5 code4 code3 code2 code1 code0 cmp")

# The integrator has no DC path at its summing node while integrating. 1 MH gives it one, a short
# for the operating point and above 6 GOhm from 1 kHz up, where a resistor would shunt Cf.
DC_PATH = "ldc xdut.sum out 1meg\n"

# The first point is the refreshed one. With the refresh off, the shifter nodes would reach DC
# only through the switches' leakage, so each is held at its refreshed level through 1 MH.
OPERATING_POINTS = (
    ("reset", ".param rst_on=1 rfsh_on=1\n", False),
    ("reset_rfsh_off", ".param rst_on=1 rfsh_on=0\n", True),
    ("integrate", ".param rst_on=0 rfsh_on=0\n" + DC_PATH, True),
)
SHIFTER_NODES = ("gcn", "gcp")


class BenchError(Exception):
    pass


# netlist reading

def logical_lines(text, source):
    """(line number, text) of each line, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$\s).*$", "", raw).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def tokens(line, where):
    """Splits on blanks outside braces, parentheses and quotes."""
    line = re.sub(r"\s*=\s*", "=", line)
    result, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif not quote and char in "({":
            depth += 1
        elif not quote and char in ")}":
            depth -= 1
            if depth < 0:
                raise BenchError(f"{where}: unbalanced '{char}'")
        if char.isspace() and depth == 0 and not quote:
            if current:
                result.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise BenchError(f"{where}: unbalanced bracket or quote")
    if current:
        result.append(current)
    return result


# least positional tokens after the name (nodes, model, value) for each element letter
LEAST_POSITIONAL = {"x": 2, "m": 5, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 2, "g": 2,
                    "f": 2, "h": 2, "b": 2, "d": 3, "q": 4, "j": 4, "k": 3, "n": 2, "s": 4,
                    "w": 3, "t": 4, "o": 4, "u": 3, "a": 1, "y": 2, "z": 4, "p": 3}

# nodes of the elements that have more than two, for renaming
NODE_COUNT = {"m": 4, "e": 4, "g": 4, "q": 3, "j": 3, "s": 4, "t": 4, "o": 4, "z": 3}


class Element:
    def __init__(self, line, where, devices):
        words = tokens(line, where)
        self.name = words[0]
        letter = self.name[0].lower()
        if letter not in LEAST_POSITIONAL:
            raise BenchError(f"{where}: cannot read '{line}'")
        self.positional, self.parameters = [], []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not re.fullmatch(r"[A-Za-z_][\w.]*", key) or not value:
                    raise BenchError(f"{where}: {self.name}: garbled parameter '{word}'")
                self.parameters.append(word)
            elif self.parameters:
                raise BenchError(f"{where}: {self.name}: '{word}' after the parameters")
            else:
                self.positional.append(word)
        if len(self.positional) < LEAST_POSITIONAL[letter]:
            raise BenchError(f"{where}: {self.name}: too few nodes in '{line}'")
        self.model = self.positional[-1] if letter == "x" else None
        self.mos = letter == "m" or (self.model is not None and self.model.lower() in devices)
        if letter == "x" and self.mos and len(self.positional) != 5:
            raise BenchError(f"{where}: {self.name}: {self.model} has pins d g s b, "
                             f"found {len(self.positional) - 1}")

    def nodes(self):
        letter = self.name[0].lower()
        if letter == "x":
            return self.positional[:-1]
        return self.positional[:NODE_COUNT.get(letter, 2)]

    def text(self):
        return " ".join([self.name] + self.positional + self.parameters)


def read_cell(text, cell, source, devices):
    """Returns the .subckt words and the elements of one subcircuit."""
    lines = logical_lines(text, source)
    found = [i for i, (_, line) in enumerate(lines)
             if line.lower().startswith(".subckt ") and len(line.split()) > 1
             and line.split()[1].lower() == cell.lower()]
    if not found:
        raise BenchError(f"{source}: no subcircuit {cell}")
    if len(found) > 1:
        raise BenchError(f"{source}: subcircuit {cell} is defined {len(found)} times")
    start = found[0]
    header = tokens(lines[start][1], f"{source}:{lines[start][0]}")
    body = []
    for number, line in lines[start + 1:]:
        lower = line.lower()
        if lower.startswith(".ends"):
            return header, body
        if lower.startswith(".subckt"):
            raise BenchError(f"{source}:{number}: a subcircuit inside {cell} is not supported")
        if lower.startswith("."):
            body.append(line)
            continue
        body.append(Element(line, f"{source}:{number}", devices))
    raise BenchError(f"{source}: subcircuit {cell} has no .ends")


def unused_name(wanted, taken):
    name, count = wanted, 1
    while name.lower() in taken:
        count += 1
        name = f"{wanted}{count}"
    return name


# surgery

def break_loop(text, cell, node, drain, source="netlist", devices=MOS_MODELS):
    """Copies cell as CELL_broken with every gate on node whose drain is drain moved to a new
    node; the new node and node itself become the copy's last two ports (load, then drive)."""
    devices = {d.lower() for d in devices}
    header, body = read_cell(text, cell, source, devices)
    ports = [w for w in header[2:] if "=" not in w and w.lower() != "params:"]
    extras = header[2 + len(ports):]
    elements = [e for e in body if isinstance(e, Element)]
    nets = {n.lower() for e in elements for n in e.nodes()} | {p.lower() for p in ports}

    if node.lower() not in nets:
        raise BenchError(f"{source}: node {node} is not in {cell}")
    if drain.lower() not in nets:
        raise BenchError(f"{source}: node {drain} is not in {cell}")
    if node.lower() in {p.lower() for p in ports}:
        raise BenchError(f"{source}: {node} is a port of {cell}; break it outside the cell")

    load = unused_name(f"{node}_probe", nets)
    moved = []
    for element in elements:
        if not element.mos:
            continue
        d, g, s = (n.lower() for n in element.positional[:3])
        if g == node.lower() and drain.lower() in (d, s):
            element.positional[1] = load
            moved.append(element.name)
    if not moved:
        raise BenchError(f"{source}: no device in {cell} has its gate on {node} and its drain on {drain}")

    cells = {line.split()[1].lower() for _, line in logical_lines(text, source)
             if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    broken = unused_name(f"{cell}_broken", cells)
    out = [f"* {cell} broken at {node}, gate of {' '.join(moved)}",
           " ".join([".subckt", broken] + ports + [load, node] + extras)]
    out += [e.text() if isinstance(e, Element) else e for e in body]
    out.append(f".ends {broken}")
    return broken, moved, "\n".join(out) + "\n"


def attach_probe(fixture, cell, broken, source="fixture"):
    """Points the one instance of cell in fixture at the broken copy and adds the loop probe;
    returns the deck lines and the instance's name."""
    lines = logical_lines(fixture, source)
    out, instances = [], []
    for number, line in lines:
        if line.startswith("."):
            out.append(line)
            continue
        element = Element(line, f"{source}:{number}", set())
        taken = {n.lower() for n in element.nodes()} | {element.name.lower()}
        if taken & {"probe_load", "probe_drive", "vprobe", "iprobe"}:
            raise BenchError(f"{source}:{number}: the loop probe's names are already taken")
        if element.model is not None and element.model.lower() == cell.lower():
            instances.append(element.name)
            element.positional[-1:] = ["probe_load", "probe_drive", broken]
        out.append(element.text())
    if len(instances) != 1:
        raise BenchError(f"{source}: {len(instances)} instances of {cell}, want exactly one")
    out += ["vprobe probe_load probe_drive dc 0 ac {probe_v}",
            "iprobe 0 probe_load dc 0 ac {probe_i}"]
    return "\n".join(out) + "\n", instances[0]


def core_copy(text, name, instance, ports, source="gribuf_core"):
    """gribuf_core copied as subcircuit name, with the OTA's line replaced by instance and ports
    added after its own."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "gribuf_core"]]
    if len(starts) != 1:
        raise BenchError(f"{source}: {len(starts)} definitions of gribuf_core, want exactly one")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"{source}: gribuf_core has no .ends")
    end = ends[0]
    wanted = OTA_LINE.lower().split()
    found = [i for i in range(start, end) if lines[i].lower().split() == wanted]
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} lines '{OTA_LINE}' in gribuf_core, want exactly one")

    header = start
    while header + 1 < end and lines[header + 1].lstrip().startswith("+"):
        header += 1
    body = list(lines[start:end + 1])
    body[0] = " ".join([".subckt", name] + lines[start].split()[2:])
    body[found[0] - start] = instance
    body[-1] = f".ends {name}"
    body.insert(header - start + 1, "+ " + " ".join(ports))
    return f"* gribuf_core as {name}, from {source}\n" + "\n".join(body) + "\n"


def probe_core(text, source="gribuf_core"):
    """The core with its main loop broken at the OTA's inverting input: the OTA's input is the new
    port probe_load, and sum the port after it."""
    words = OTA_LINE.split()
    words[4] = "probe_load"
    return core_copy(text, "gribuf_core_probe", " ".join(words), ["probe_load", "sum"], source)


# simulation

def probe_deck(title, includes, broken_text, fixture, report=()):
    """report: nodes whose operating point is printed as held_NODE before the probe."""
    out = [title]
    out += [f".include {path}" for path in includes]
    out += [broken_text.rstrip(), ".param probe_v=1 probe_i=0", fixture.rstrip(),
            ".control", "set num_threads=1"]
    if report:
        out.append("op")
        out += [f'echo "held_{name} = $&v({node})"' for name, node in report]
    out += [f".include {PROBE_CONTROL}",
            "set wr_singlescale", "set wr_vecnames", "wrdata loop.txt loop_db loop_deg",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def holds(instance, levels):
    out = []
    for name, level in levels.items():
        out += [f"vheld_{name} held_{name} 0 {level:.9g}",
                f"lheld_{name} held_{name} {instance}.{name} 1meg"]
    return "\n".join(out) + "\n"


def wrap(degrees):
    """An angle in (-180, 180]."""
    return degrees - 360 * math.ceil((degrees - 180) / 360)


def margin(rows):
    """Least phase margin over the falling unity crossings, and that crossing's frequency.
    rows: (frequency, gain in dB, continuous phase in degrees)."""
    crossings = []
    for (f0, db0, phase0), (f1, db1, phase1) in zip(rows, rows[1:]):
        if db0 >= 0 > db1:
            share = db0 / (db0 - db1)
            frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            crossings.append((wrap(180 + phase0 + share * (phase1 - phase0)), frequency))
    if rows[-1][1] >= 0:
        raise BenchError(f"loop gain still 1 or more at {rows[-1][0]:.4g} Hz")
    if not crossings:
        raise BenchError("loop gain never falls through 1")
    return min(crossings)


def read_loop(path):
    lines = path.read_text().split("\n") if path.exists() else []
    if not lines or lines[0].split() != ["frequency", "loop_db", "loop_deg"]:
        raise BenchError(f"no loop gain in {path}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = tuple(float(word) for word in line.split())
        except ValueError:
            row = ()
        if len(row) != 3 or not all(math.isfinite(x) for x in row) or row[0] <= 0:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: too few points")
    return rows


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice falls back to a transient operating point after these, and says so
STEPPING = re.compile(r"^Warning: (Dynamic gmin|True gmin|source) stepping failed$")


def run_deck(deck, folder):
    """Runs one deck in folder on one thread; returns its log's text and any notes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    lines = [line.strip() for line in text.splitlines()]
    trouble = [line for line in lines if not STEPPING.match(line)
               and re.search(r"error|failed|timestep too small|singular", line, re.IGNORECASE)]
    if trouble:
        raise BenchError(f"{trouble[0]} (see {log})")
    notes = []
    if any(STEPPING.match(line) for line in lines):
        if "Note: Transient op finished successfully" not in lines:
            raise BenchError(f"no operating point (see {log})")
        notes.append("operating point by transient continuation")
    return text, notes


def printed(text, names, source):
    """Each name's value, printed exactly once as 'name = number'."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{len(values)} values of {name} in {source}, not one")
        figures[name] = float(values[0])
    return figures


def run_probe(deck, folder, wanted=()):
    """Runs one deck in folder; returns (phase margin, crossover, notes, figures), where figures
    holds each name in wanted as the deck printed it."""
    (folder / "loop.txt").unlink(missing_ok=True)
    text, notes = run_deck(deck, folder)
    log = folder / "run.log"
    figures = printed(text, wanted, log)
    try:
        pm, crossover = margin(read_loop(folder / "loop.txt"))
    except BenchError as error:
        raise BenchError(f"{error} (see {log})")
    return pm, crossover, notes, figures


def worst(results):
    """The (key, margin, crossover) with the least margin."""
    if not results:
        raise BenchError("no margins to compare")
    return min(results, key=lambda result: result[1])


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {what} {path}: {error.strerror}")


# sub-commands

def command_break(arguments):
    devices = MOS_MODELS + tuple(arguments.device)
    _, moved, text = break_loop(read(arguments.netlist, "netlist"), arguments.cell, arguments.node,
                                arguments.drain, arguments.netlist, devices)
    sys.stdout.write(text)
    print(f"moved {len(moved)}: {' '.join(moved)}", file=sys.stderr)


def command_margin(arguments):
    pm, crossover = margin(read_loop(Path(arguments.table)))
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_hz = {crossover:.6g}")


def command_probe(arguments):
    devices = MOS_MODELS + tuple(arguments.device)
    netlist = Path(arguments.netlist).resolve()
    broken, _, text = break_loop(read(netlist, "netlist"), arguments.cell, arguments.node,
                                 arguments.drain, str(netlist), devices)
    results = []
    for fixture in arguments.fixtures:
        name = Path(fixture).stem
        around, _ = attach_probe(read(fixture, "fixture"), arguments.cell, broken, fixture)
        deck = probe_deck(f"loop probe at {arguments.node}, {name}", [netlist], text, around)
        pm, crossover, notes, _ = run_probe(deck, Path(arguments.dir) / name)
        for note in notes:
            print(f"# {name}: {note}")
        print(f"pm_{name}_deg = {pm:.3f}")
        print(f"ugf_{name}_hz = {crossover:.6g}")
        results.append((name, pm, crossover))
    _, pm, crossover = worst(results)
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_hz = {crossover:.6g}")


def command_core(arguments):
    sys.stdout.write(probe_core(read(arguments.netlist, "core"), arguments.netlist))


def command_signoff(_):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set; run this bench through signoff")
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = read(netlist_path, "netlist")
    core = read(CORE, "core")

    _, body = read_cell(netlist, "ota", netlist_path, set(MOS_MODELS))
    nets = {n.lower() for e in body if isinstance(e, Element) for n in e.nodes()}
    missing = [n for n in SHIFTER_NODES if n not in nets]
    if missing:
        raise BenchError(f"{netlist_path}: no shifter node {' '.join(missing)} in ota")

    failures = []
    for loop, node, drain in LOOPS:
        broken, moved, text = break_loop(netlist, "ota", node, drain, netlist_path)
        print(f"# {loop}: broken at {node}, gate of {' '.join(moved)}")
        ota = " ".join(OTA_LINE.split()[:-1] + ["probe_load", "probe_drive", broken])
        text += core_copy(core, "gribuf_core_loop", ota, ["probe_load", "probe_drive"], str(CORE))
        results, levels = [], None
        for point, sources, held in OPERATING_POINTS:
            fixture = (".param ramp=100n vref_start=0\n" + sources
                       + f"xdut {CORE_PORTS} probe_load probe_drive gribuf_core_loop\n"
                       + "vprobe probe_load probe_drive dc 0 ac {probe_v}\n"
                       + "iprobe 0 probe_load dc 0 ac {probe_i}\n")
            report = ()
            if held:
                if levels is None:
                    failures.append(f"{loop} at {point}: no refreshed levels to hold")
                    continue
                fixture += holds("xdut.xota", levels)
            else:
                report = [(n, f"xdut.xota.{n}") for n in SHIFTER_NODES]
            deck = probe_deck(f"gribuf local loop {loop} at {point}",
                              [header, netlist_path, CORE, FIXTURE, CORE_INPUTS], text, fixture, report)
            try:
                pm, crossover, notes, figures = run_probe(
                    deck, folder / f"{loop}_{point}", [f"held_{n}" for n, _ in report])
            except BenchError as error:
                failures.append(f"{loop} at {point}: {error}")
                continue
            if not held:
                levels = {n: figures[f"held_{n}"] for n in SHIFTER_NODES}
            for note in notes:
                print(f"# {loop} at {point}: {note}")
            print(f"pm_{loop}_{point}_deg = {pm:.2f}")
            print(f"ugf_{loop}_{point}_hz = {crossover:.4g}")
            results.append((point, pm, crossover))
        if len(results) == len(OPERATING_POINTS):
            point, pm, crossover = worst(results)
            print(f"# {loop}: least margin at {point}")
            print(f"pm_{loop}_deg = {pm:.2f}")
            print(f"ugf_{loop}_hz = {crossover:.4g}")
    if failures:
        raise BenchError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")

    surgery = commands.add_parser("break", help="print the cell with one loop broken")
    probe = commands.add_parser("probe", help="break one loop and run the loop probe around it")
    for sub in (surgery, probe):
        sub.add_argument("netlist")
        sub.add_argument("cell")
        sub.add_argument("node", help="loop node, taken off the broken gates")
        sub.add_argument("drain", help="drain of the devices to break")
        sub.add_argument("--device", action="append", default=[],
                         help="another subcircuit with pins d g s b")
    probe.add_argument("fixtures", nargs="+",
                       help="deck lines around one instance of the cell; the least margin is printed last")
    probe.add_argument("--dir", default="build/loops/probe", help="run folder")

    core = commands.add_parser("core", help="print gribuf_core with its main loop broken for the probe")
    core.add_argument("netlist", help="the file that defines gribuf_core")

    table = commands.add_parser("margin", help="least margin of a loop gain table")
    table.add_argument("table", help="frequency, loop_db and loop_deg, as the probe writes loop.txt")

    dispatch(parser.parse_args(), {"break": command_break, "probe": command_probe,
                                   "margin": command_margin,
                                   "core": command_core, None: command_signoff})


def dispatch(arguments, actions):
    """Runs the sub-command's action, and exits 1 with its message when the bench fails."""
    try:
        actions[arguments.command](arguments)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
