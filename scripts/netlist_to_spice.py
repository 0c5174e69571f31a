#!/usr/bin/env python3
"""Type a flat Yosys gate-level netlist out as a SPICE subcircuit of kit cells.

usage: netlist_to_spice.py NETLIST.v CELLS.spice OUT.spice [--ports NAME ...]

Each cell instance becomes an X line with its pins in the order of the kit's .subckt line;
VPWR/VPB go to VPWR and VGND/VNB to VGND, which close the port list. A bus port becomes one
port a bit, NAME0, NAME1, ... Anything the script cannot place exactly stops it with an error.
"""

import argparse
import re
import sys

POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Kit .subckt name -> pin list, continuation lines joined."""
    pins = {}
    lines = spice_text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            pins[words[0]] = [w for w in words[1:] if "=" not in w]
        i += 1
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdo][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=]")


def tokenize(text):
    tokens = []
    pos = 0
    text = strip_comments(text)
    while pos < len(text):
        if text[pos].isspace():
            pos += 1
            continue
        match = TOKEN.match(text, pos)
        if not match:
            raise NetlistError(f"cannot read the netlist near: {text[pos:pos + 40]!r}")
        word = match.group(0)
        tokens.append(word[1:] if word.startswith("\\") else word)
        pos = match.end()
    return tokens


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.widths = {}          # declared bus name -> (msb, lsb)
        self.instances = []       # (cell, name, {pin: net})
        self.aliases = []         # (net, net) from assign


def parse_bits(tokens, i):
    """Read NAME or NAME[index]; returns (net, next index)."""
    name = tokens[i]
    if name in ("(", ")", "[", "]", "{", "}", ",", ";", ".", ":", "=") or re.match(r"^\d", name):
        raise NetlistError(f"expected a net name, found {name!r}")
    i += 1
    if i < len(tokens) and tokens[i] == "[":
        if tokens[i + 2] != "]":
            raise NetlistError(f"part-select on {name!r} is not supported")
        name = f"{name}[{tokens[i + 1]}]"
        i += 3
    return name, i


def parse(text):
    try:
        return parse_tokens(tokenize(text))
    except IndexError:
        raise NetlistError("the netlist ends early") from None


def parse_tokens(tokens):
    modules = []
    i = 0
    while i < len(tokens):
        if tokens[i] != "module":
            raise NetlistError(f"expected 'module', found {tokens[i]!r}")
        module = Module(tokens[i + 1])
        i += 2
        if tokens[i] == "(":
            i += 1
            while tokens[i] != ")":
                if tokens[i] != ",":
                    module.port_order.append(tokens[i])
                i += 1
            i += 1
        if tokens[i] != ";":
            raise NetlistError(f"module {module.name}: malformed header")
        i += 1
        while tokens[i] != "endmodule":
            word = tokens[i]
            if word in ("input", "output", "inout", "wire"):
                i += 1
                width = None
                if tokens[i] == "[":
                    width = (int(tokens[i + 1]), int(tokens[i + 3]))
                    i += 5
                while True:
                    name = tokens[i]
                    if word != "wire":
                        module.directions[name] = word
                    if width:
                        module.widths[name] = width
                    i += 1
                    if tokens[i] == ",":
                        i += 1
                        continue
                    if tokens[i] != ";":
                        raise NetlistError(f"malformed declaration of {name!r}")
                    i += 1
                    break
            elif word == "assign":
                left, i = parse_bits(tokens, i + 1)
                if tokens[i] != "=":
                    raise NetlistError("malformed assign")
                if re.match(r"^\d", tokens[i + 1]):
                    raise NetlistError(f"constant assigned to {left!r}: map ties to cells first")
                right, i = parse_bits(tokens, i + 1)
                if tokens[i] != ";":
                    raise NetlistError("malformed assign")
                i += 1
                module.aliases.append((left, right))
            else:
                cell, name = tokens[i], tokens[i + 1]
                i += 2
                if tokens[i] == "#":
                    raise NetlistError(f"parameterised instance {name!r} is not supported")
                if tokens[i] != "(":
                    raise NetlistError(f"malformed instance {name!r} of {cell!r}")
                i += 1
                pins = {}
                while tokens[i] != ")":
                    if tokens[i] == ",":
                        i += 1
                        continue
                    if tokens[i] != ".":
                        raise NetlistError(f"instance {name!r}: only named pins are supported")
                    pin = tokens[i + 1]
                    if tokens[i + 2] != "(":
                        raise NetlistError(f"instance {name!r}: malformed pin {pin!r}")
                    i += 3
                    if tokens[i] == ")":
                        pins[pin] = None
                    else:
                        if tokens[i] == "{" or re.match(r"^\d", tokens[i]):
                            raise NetlistError(
                                f"instance {name!r} pin {pin!r}: constants and concatenations "
                                "are not supported")
                        pins[pin], i = parse_bits(tokens, i)
                    if tokens[i] != ")":
                        raise NetlistError(f"instance {name!r}: malformed pin {pin!r}")
                    i += 1
                i += 1
                if tokens[i] != ";":
                    raise NetlistError(f"instance {name!r}: missing ';'")
                i += 1
                module.instances.append((cell, name, pins))
        modules.append(module)
        i += 1
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


def spice_name(net):
    """Q[3] -> Q3 for port bits; other characters SPICE dislikes become '_'."""
    match = re.match(r"^(.*)\[(\d+)\]$", net)
    if match:
        net = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def port_bits(module, name):
    if name in module.widths:
        msb, lsb = module.widths[name]
        return [f"{name}[{b}]" for b in range(min(msb, lsb), max(msb, lsb) + 1)]
    bits = sorted((p for p in module.port_order if re.match(re.escape(name) + r"\[\d+\]$", p)),
                  key=lambda p: int(p[len(name) + 1:-1]))
    return bits or ([name] if name in module.port_order else [])


def convert(netlist_text, cells_text, port_names=None):
    cells = read_cell_pins(cells_text)
    modules = parse(netlist_text)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    module = modules[0]

    # union of nets joined by assign
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        parent[find(left)] = find(right)

    if port_names:
        ports = []
        for name in port_names:
            bits = port_bits(module, name)
            if not bits:
                raise NetlistError(f"port {name!r} is not a port of {module.name}")
            ports += bits
        missing = set(module.port_order) - set(ports)
        extra = [p for p in ports if p not in module.port_order]
        if missing or extra or len(set(ports)) != len(ports):
            raise NetlistError(f"port list does not match {module.name}: "
                               f"missing {sorted(missing)}, unknown {extra}")
    else:
        ports = list(module.port_order)
    for port in ports:
        if port not in module.directions:
            raise NetlistError(f"port {port!r} has no direction")

    names = {}

    def node(net):
        root = find(net)
        if root in names:
            return names[root]
        member_ports = [p for p in ports if find(p) == root]
        label = spice_name(member_ports[0] if member_ports else root)
        if label in POWER or label in names.values():
            raise NetlistError(f"net {net!r} maps to {label!r}, already in use")
        names[root] = label
        return label

    for port in ports:
        node(port)

    lines = [f"* {module.name}: kit cells from a synthesised netlist",
             f".subckt {module.name} " + " ".join(node(p) for p in ports) + " VPWR VGND"]
    dangling = 0
    for cell, name, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"instance {name!r}: cell {cell!r} is not in the kit's SPICE")
        order = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {name!r}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in pins:
                dangling += 1
                nodes.append(f"nc_{dangling}")
            else:
                raise NetlistError(f"instance {name!r}: pin {pin} of {cell} is not connected")
        lines.append(f"X{spice_name(name)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--ports", nargs="+", help="port order; a bus name stands for its bits")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            netlist_text = f.read()
        with open(args.cells) as f:
            cells_text = f.read()
        text = convert(netlist_text, cells_text, args.ports)
    except (OSError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
