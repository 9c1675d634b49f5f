#!/usr/bin/env python3
"""A flat Verilog netlist on the kit's standard cells as one SPICE subcircuit, with its power on vddd and vss."""

import argparse
import re
import sys

POWER = {"VDD": "vddd", "VSS": "vss"}

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)|(\S)")
DIRECTIONS = ("input", "output", "inout")


class NetlistError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"can't read {path}: {getattr(error, 'strerror', None) or error}")


def without_comments(text):
    """Comments blanked out, with their line breaks kept for the line numbers."""
    blank = lambda match: re.sub(r"[^\n]", " ", match[0])
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.S)


def bits(first, last):
    step = -1 if first > last else 1
    return list(range(first, last + step, step))


# Kit cells

def cell_pins(path):
    """Pin order of every subcircuit in the kit's SPICE."""
    pins = {}
    for line in read(path).replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path} holds no subcircuit")
    return pins


def cell_directions(path):
    """Direction of every pin of each cell, from the kit's Verilog models."""
    directions = {}
    text = without_comments(read(path))
    for name, ports, body in re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        declared = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([\w\s,]+?)\s*;", body, re.M):
            declared.update((pin.strip(), direction) for pin in names.split(","))
        listed = [pin.strip() for pin in ports.split(",") if pin.strip()]
        if sorted(listed) != sorted(declared):
            raise NetlistError(f"{path}: the ports of {name} and their directions disagree")
        directions[name] = declared
    if not directions:
        raise NetlistError(f"{path} holds no module")
    return directions


# RTL ports

def rtl_ports(path):
    """Module name and ports of an ANSI module header, as (name, direction, bits) in their order."""
    text = without_comments(read(path))
    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise NetlistError(f"{path} has no module header")
    ports, direction, width = [], None, [None]
    for entry in header[2].split(","):
        found = re.fullmatch(
            r"\s*(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*",
            entry)
        if not found or not (found[1] or direction):
            raise NetlistError(f"{path}: can't read the port '{entry.strip()}' of {header[1]}")
        if found[1]:
            direction = found[1]
            width = bits(int(found[2]), int(found[3])) if found[2] else [None]
        ports.append((found[4], direction, width))
    return header[1], ports


# Verilog netlist

class Tokens:
    def __init__(self, path, text):
        self.path, self.text = path, without_comments(text)
        self.items = []
        for match in TOKEN.finditer(self.text):
            kind = "escaped" if match[1] else "name" if match[2] else "number" if match[3] else "mark"
            self.items.append((kind, match[match.lastindex], match.start()))
        self.at = 0

    def where(self):
        position = self.items[self.at][2] if self.at < len(self.items) else len(self.text)
        return f"{self.path}:{self.text.count(chr(10), 0, position) + 1}"

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else ("end", "", len(self.text))

    def take(self, *kinds, value=None):
        kind, text, _ = self.peek()
        if kind not in kinds or value is not None and text != value:
            wanted = repr(value) if value is not None else " or ".join(kinds)
            raise NetlistError(f"{self.where()}: {wanted} expected, found {text or 'the end'!r}")
        self.at += 1
        return text

    def name(self):
        return self.take("name", "escaped")

    def mark(self, value):
        return self.take("mark", value=value)

    def next_is(self, value):
        return self.peek()[1] == value and self.peek()[0] in ("mark", "name")


def net_range(tokens):
    if not tokens.next_is("["):
        return [None]
    tokens.mark("[")
    first = int(tokens.take("number"))
    tokens.mark(":")
    last = int(tokens.take("number"))
    tokens.mark("]")
    return bits(first, last)


def read_netlist(path, top):
    """Ports, nets and instances of the module named top, which must be the netlist's only module."""
    tokens = Tokens(path, read(path))
    if not tokens.items:
        raise NetlistError(f"{path} is empty")
    tokens.take("name", value="module")
    name = tokens.name()
    if name != top:
        raise NetlistError(f"{tokens.where()}: the module is {name}, not {top}")
    listed = []
    tokens.mark("(")
    while not tokens.next_is(")"):
        listed.append(tokens.name())
        if not tokens.next_is(")"):
            tokens.mark(",")
    tokens.mark(")")
    tokens.mark(";")

    ports, nets, instances = {}, {}, []
    while not tokens.next_is("endmodule"):
        keyword = tokens.name()
        if keyword in DIRECTIONS or keyword == "wire":
            width = net_range(tokens)
            while True:
                net = tokens.name()
                if net in nets:
                    raise NetlistError(f"{tokens.where()}: {net} is declared twice")
                nets[net] = width
                if keyword != "wire":
                    ports[net] = keyword
                if tokens.next_is(";"):
                    break
                tokens.mark(",")
            tokens.mark(";")
        elif keyword in ("assign", "module", "reg", "supply0", "supply1", "tri"):
            raise NetlistError(f"{tokens.where()}: '{keyword}' has no place in a flat netlist of cells")
        else:
            line = tokens.where()
            instance = tokens.name()
            tokens.mark("(")
            pins = {}
            while not tokens.next_is(")"):
                tokens.mark(".")
                pin = tokens.name()
                if pin in pins:
                    raise NetlistError(f"{tokens.where()}: pin {pin} of {instance} is connected twice")
                tokens.mark("(")
                pins[pin] = None if tokens.next_is(")") else net_reference(tokens, nets)
                tokens.mark(")")
                if not tokens.next_is(")"):
                    tokens.mark(",")
            tokens.mark(")")
            tokens.mark(";")
            instances.append((keyword, instance, pins, line))
    tokens.take("name", value="endmodule")
    if tokens.peek()[0] != "end":
        raise NetlistError(f"{tokens.where()}: the netlist goes on after its module, but a flat netlist has one")
    if sorted(listed) != sorted(ports):
        raise NetlistError(f"{path}: the port list of {top} and its input and output declarations disagree")
    return {port: (ports[port], nets[port]) for port in listed}, nets, instances


def net_reference(tokens, nets):
    kind, text, _ = tokens.peek()
    if kind not in ("name", "escaped"):
        raise NetlistError(f"{tokens.where()}: a net expected, found {text or 'the end'!r} (constants and concatenations are not read)")
    net = tokens.name()
    if net not in nets:
        raise NetlistError(f"{tokens.where()}: {net} is not declared")
    index = None
    if tokens.next_is("["):
        tokens.mark("[")
        index = int(tokens.take("number"))
        tokens.mark("]")
    if index not in nets[net]:
        shown = net if index is None else f"{net}[{index}]"
        raise NetlistError(f"{tokens.where()}: {shown} is no single bit of {net}")
    return net, index


# SPICE

def spice_name(net, index, port):
    """Port bits as the core names them (code5), and any other character that SPICE can't take as _."""
    if index is not None:
        net = f"{net}{index}" if port else f"{net}_{index}"
    return re.sub(r"\W", "_", net.replace("]", ""))


def convert(netlist_path, rtl_path, spice_path, models_path):
    top, rtl = rtl_ports(rtl_path)
    ports, nets, instances = read_netlist(netlist_path, top)
    pins_of = cell_pins(spice_path)
    directions_of = cell_directions(models_path)

    given = {name: (direction, width) for name, direction, width in rtl}
    if given != ports:
        raise NetlistError(f"the ports of {top} in {netlist_path} are not those of {rtl_path}")

    # SPICE ignores case, so two names that differ only in case are one node
    nodes_named, instances_named, problems = {}, {}, []

    def name_of(net, index, port=False, names=nodes_named):
        name = spice_name(net, index, port)
        owner = names.setdefault(name.lower(), (net, index))
        if owner != (net, index):
            shown = [f"{one}[{bit}]" if bit is not None else one for one, bit in (owner, (net, index))]
            raise NetlistError(f"{shown[0]} and {shown[1]} would both be {name.lower()} in SPICE")
        return name

    for value in POWER.values():
        nodes_named[value] = (value, None)
    for net, width in nets.items():
        for index in width:
            name_of(net, index, port=net in ports)
    header = [*POWER.values(), *(spice_name(net, index, True) for net, _, width in rtl for index in width)]

    # drivers and readers of each bit
    drivers, readers = {}, {}
    for net, direction, width in rtl:
        for index in width:
            side = drivers if direction == "input" else readers
            side.setdefault((net, index), []).append(f"port {spice_name(net, index, True)}")

    lines = []
    for cell, instance, pins, line in instances:
        if cell not in pins_of or cell not in directions_of:
            raise NetlistError(f"{line}: {instance} is a {cell}, which is no cell of the kit")
        directions = directions_of[cell]
        signals = [pin for pin in pins_of[cell] if pin not in POWER]
        if sorted(signals) != sorted(directions) or any(pin not in pins_of[cell] for pin in POWER):
            raise NetlistError(f"{cell} has other pins in {spice_path} than in {models_path}")
        if unknown := sorted(set(pins) - set(directions)):
            raise NetlistError(f"{line}: {cell} has no pin {', '.join(unknown)} (instance {instance})")
        nodes = []
        for pin in pins_of[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bit = pins.get(pin)
            if bit is None:
                if directions[pin] != "output":
                    problems.append(f"{line}: input {pin} of {instance} is unconnected")
                nodes.append(name_of(f"{instance}_{pin}_open", None))
                continue
            where = f"{instance}/{pin}"
            if directions[pin] in ("output", "inout"):
                drivers.setdefault(bit, []).append(where)
            if directions[pin] in ("input", "inout"):
                readers.setdefault(bit, []).append(where)
            nodes.append(name_of(*bit, port=bit[0] in ports))
        lines.append(" ".join([f"x{name_of(instance, None, names=instances_named)}", *nodes, cell]))

    # every bit driven once and read
    for net, width in nets.items():
        for index in width:
            bit = (net, index)
            shown = spice_name(net, index, net in ports)
            sources, loads = drivers.get(bit, []), readers.get(bit, [])
            if len(sources) > 1:
                problems.append(f"net {shown} is driven by {' and '.join(sources)}")
            if loads and not sources:
                problems.append(f"net {shown} is read by {', '.join(loads)} but driven by nothing")
            if sources and not loads:
                problems.append(f"net {shown} is driven by {sources[0]} but read by nothing")
            if not sources and not loads:
                problems.append(f"net {shown} is unconnected")
    if problems:
        raise NetlistError("\n".join(problems))

    return "\n".join([
        f"* {top} on the kit's standard cells, generated by flow/netlist_spice.py from {netlist_path}",
        f".subckt {top} {' '.join(header)}",
        *lines,
        f".ends {top}",
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat Verilog netlist of one module")
    parser.add_argument("--rtl", required=True, help="the module's RTL, whose header gives the port order")
    parser.add_argument("--cells", required=True, help="the kit's standard cells in SPICE")
    parser.add_argument("--models", required=True, help="the kit's Verilog models of the cells, for pin directions")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args()
    try:
        text = convert(arguments.netlist, arguments.rtl, arguments.cells, arguments.models)
    except NetlistError as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1
    with open(arguments.output, "w", encoding="utf-8") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
