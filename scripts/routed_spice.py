#!/usr/bin/env python3
# Routed netlist as SPICE

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NODES = ("vdd", "vss")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    nets: set
    instances: list


def progress(message):
    print(f"routed_spice: {message}", file=sys.stderr, flush=True)


# Kit subcircuits

def read_kit(path):
    """Return the port list of every .subckt in a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE: {error}") from error

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


# Verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


def verilog_tokens(text):
    """Split structural Verilog into (kind, text) tokens, with comments and attributes removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected character {text[position]!r} on line {line}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:]))
        elif kind != "space":
            tokens.append((kind, match.group()))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def at_end(self):
        return self.index >= len(self.tokens)

    def peek(self):
        if self.at_end():
            raise NetlistError("the netlist ends early")
        return self.tokens[self.index]

    def take(self, kind=None, text=None):
        token = self.peek()
        if (kind and token[0] != kind) or (text and token[1] != text):
            wanted = text or kind
            raise NetlistError(f"expected {wanted!r} but found {token[1]!r}")
        self.index += 1
        return token[1]

    def net(self):
        """Read a net reference: a name with an optional bit select."""
        kind, text = self.peek()
        if kind == "constant":
            raise NetlistError(f"constant {text} on a pin; the flow ties constants with cells")
        if text == "{":
            raise NetlistError("concatenations on pins are not supported")
        name = self.take("name")
        if self.peek()[1] == "[":
            self.take(text="[")
            bit = self.take("number")
            self.take(text="]")
            name = f"{name}[{bit}]"
        return name


def declared_names(parser):
    """Read the names of one declaration, expanding a range into bits."""
    bits = None
    if parser.peek()[1] == "[":
        parser.take(text="[")
        high = int(parser.take("number"))
        parser.take(text=":")
        low = int(parser.take("number"))
        parser.take(text="]")
        step = 1 if high >= low else -1
        bits = list(range(high, low - step, -step))
    names = []
    while True:
        name = parser.take("name")
        names.extend([name] if bits is None else [f"{name}[{bit}]" for bit in bits])
        if parser.peek()[1] == ";":
            parser.take(text=";")
            return names, bits
        parser.take(text=",")


def read_verilog(path):
    """Read one flat structural module as OpenROAD's write_verilog writes it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the routed Verilog: {error}") from error
    parser = Parser(verilog_tokens(text))

    # Module header
    parser.take(text="module")
    name = parser.take("name")
    header = []
    parser.take(text="(")
    while parser.peek()[1] != ")":
        header.append(parser.take("name"))
        if parser.peek()[1] == ",":
            parser.take(text=",")
    parser.take(text=")")
    parser.take(text=";")

    # Declarations and instances
    directions = {}
    nets = set()
    instances = []
    while True:
        kind, word = parser.peek()
        if word == "endmodule":
            parser.take()
            break
        if word in ("input", "output", "inout"):
            parser.take()
            names, bits = declared_names(parser)
            if bits is not None:
                raise NetlistError(f"bus port {names[0].split('[')[0]} is not supported")
            for port in names:
                directions[port] = word
            nets.update(names)
        elif word == "wire":
            parser.take()
            nets.update(declared_names(parser)[0])
        elif word == "assign":
            raise NetlistError("assign statements are not supported; the routed netlist "
                               "must hold cells only")
        elif kind == "name":
            instances.append(read_instance(parser))
        else:
            raise NetlistError(f"unexpected {word!r} in module {name}")
    if not parser.at_end():
        raise NetlistError(f"more follows module {name}; the routed netlist must be flat")

    # Check ports and nets
    if sorted(header) != sorted(directions):
        raise NetlistError(f"the header of {name} lists {sorted(header)} but "
                           f"{sorted(directions)} are declared")
    for instance in instances:
        for pin, net in instance.pins.items():
            if net is not None and net not in nets:
                raise NetlistError(f"net {net} on {instance.name}/{pin} is not declared")
    if not instances:
        raise NetlistError(f"module {name} holds no instances")
    return Module(name, header, nets, instances)


def read_instance(parser):
    cell = parser.take("name")
    name = parser.take("name")
    instance = Instance(name, cell)
    parser.take(text="(")
    while parser.peek()[1] != ")":
        if parser.peek()[1] != ".":
            raise NetlistError(f"instance {name} connects by position; named pins are needed")
        parser.take(text=".")
        pin = parser.take("name")
        parser.take(text="(")
        net = None if parser.peek()[1] == ")" else parser.net()
        parser.take(text=")")
        if pin in instance.pins:
            raise NetlistError(f"pin {pin} of {name} is connected twice")
        instance.pins[pin] = net
        if parser.peek()[1] == ",":
            parser.take(text=",")
    parser.take(text=")")
    parser.take(text=";")
    return instance


# DEF

def unescape_def(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_def_components(path):
    """Return the design name and the (instance, cell) pairs of a DEF's COMPONENTS."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the routed DEF: {error}") from error
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.MULTILINE)
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text,
                        re.MULTILINE | re.DOTALL)
    if not design or not section:
        raise NetlistError(f"{path} has no DESIGN or no COMPONENTS section")
    components = []
    for statement in section.group(2).split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"unreadable component in {path}: {statement.strip()!r}")
        components.append((unescape_def(words[1]), words[2]))
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path} announces {section.group(1)} components but lists "
                           f"{len(components)}")
    return design.group(1), components


# SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Namer:
    """Map netlist names to SPICE names, which ngspice compares without case."""

    def __init__(self, what, reserved=()):
        self.what = what
        self.names = {}
        self.taken = {name.lower(): name for name in reserved}

    def __call__(self, name, spice=None):
        if name not in self.names:
            spice = spice or spice_name(name)
            if spice.lower() in self.taken:
                raise NetlistError(f"{self.what} {name} and {self.taken[spice.lower()]} "
                                   f"both become {spice} in SPICE")
            self.taken[spice.lower()] = name
            self.names[name] = spice
        return self.names[name]


def cell_line(instance, kit, nets, instances):
    ports = kit.get(instance.cell)
    if ports is None:
        raise NetlistError(f"cell {instance.cell} of {instance.name} is not in the kit's SPICE")
    extra = set(instance.pins) - set(ports)
    if extra:
        raise NetlistError(f"{instance.name} connects pins {sorted(extra)} that "
                           f"{instance.cell} does not have")
    nodes = []
    for port in ports:
        if port in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[port])
        elif instance.pins.get(port) is not None:
            nodes.append(nets(instance.pins[port]))
        else:
            open_node = f"open_{spice_name(instance.name)}_{port}"
            nodes.append(nets(f"{instance.name}/{port}", open_node))
    return f"X{instances(instance.name)} {' '.join(nodes)} {instance.cell}"


def build(module, components, kit, ports, sources):
    """Return the SPICE text of the routed module, every DEF component included."""
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"the subcircuit ports {ports} are not the module's {module.ports}")

    # Match Verilog instances to DEF components
    placed = dict(components)
    if len(placed) != len(components):
        raise NetlistError("the DEF lists an instance twice")
    for instance in module.instances:
        if instance.name not in placed:
            raise NetlistError(f"instance {instance.name} is not in the DEF")
        if placed[instance.name] != instance.cell:
            raise NetlistError(f"instance {instance.name} is {instance.cell} in the Verilog but "
                               f"{placed[instance.name]} in the DEF")

    # Take the physical cells from the DEF
    logical = {instance.name for instance in module.instances}
    physical = []
    for name, cell in components:
        if name in logical:
            continue
        signals = [port for port in kit.get(cell, []) if port not in SUPPLY_PINS]
        if signals:
            raise NetlistError(f"{name} ({cell}) is in the DEF but not in the Verilog, and has "
                               f"signal pins {signals}")
        physical.append(Instance(name, cell))

    # Name nets and instances
    nets = Namer("net", reserved=SUPPLY_NODES)
    for port in ports:
        nets(port, port)
    instances = Namer("instance")
    lines = [cell_line(instance, kit, nets, instances)
             for instance in module.instances + physical]

    counts = {}
    for instance in module.instances + physical:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    header = [
        f"* Routed {module.name} as kit cells",
        "* Generated by scripts/routed_spice.py. Do not edit.",
        f"* Cells and nets come from {sources[0]}.",
        "* The physical-only cells (taps, fills, decaps), which the routed Verilog leaves out,",
        f"* come from {sources[1]}.",
        f"* {len(lines)} instances:",
    ]
    header += [f"* {count:5d} {cell}" for cell, count in sorted(counts.items())]
    header += ["", f".subckt {module.name} {' '.join(ports)} {' '.join(SUPPLY_NODES)}"]
    return "\n".join(header + lines + [".ends", ""]), counts


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a routed netlist as one SPICE subcircuit of kit cells, with the "
                    "physical-only cells of its DEF.")
    parser.add_argument("--verilog", required=True, help="routed Verilog (6_final.v)")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF (6_final.def)")
    parser.add_argument("--kit", help=f"kit SPICE library (default $PDK_ROOT/{KIT_SPICE})")
    parser.add_argument("--ports", required=True,
                        help="subcircuit port order, supplies excluded, as one quoted list")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if not kit_path:
        if not os.environ.get("PDK_ROOT"):
            print("routed_spice: error: PDK_ROOT is not set and --kit is not given",
                  file=sys.stderr)
            return 1
        kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    try:
        progress(f"reading {kit_path}")
        kit = read_kit(kit_path)
        progress(f"{len(kit)} kit cells; reading {args.verilog}")
        module = read_verilog(args.verilog)
        progress(f"module {module.name}: {len(module.instances)} instances; "
                 f"reading {args.def_path}")
        design, components = read_def_components(args.def_path)
        if design != module.name:
            raise NetlistError(f"the DEF holds design {design}, the Verilog module {module.name}")
        progress(f"{len(components)} components in the DEF")
        text, counts = build(module, components, kit, args.ports.split(),
                             (args.verilog, args.def_path))
    except NetlistError as error:
        print(f"routed_spice: error: {error}", file=sys.stderr)
        return 1

    # Write the file whole, so that a failed run leaves none
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    for cell, count in sorted(counts.items()):
        progress(f"{count:4d} {cell}")
    progress(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
