#!/usr/bin/env python3
"""SPICE subcircuit of a routed block from its gate-level Verilog and DEF, on the kit's cells."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
BUFFER = "sky130_fd_sc_hd__buf_2"


class NetlistError(Exception):
    pass


# Kit views

def _spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(path):
    """Pins in .subckt order and the number of devices, by cell name."""
    cells = {}
    current = None
    for line in _spice_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt")
    return cells


def read_directions(path):
    """Pin directions from a LEF, by cell name and pin."""
    directions = {}
    macro = pin = None
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
            directions[macro] = {}
        elif words[0] == "PIN" and macro is not None:
            pin = words[1]
        elif words[0] == "DIRECTION" and pin is not None:
            directions[macro][pin] = words[1].lower()
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                macro = None
    if not directions:
        raise NetlistError(f"{path}: no MACRO")
    return directions


def read_ports(path):
    """Name and ports of the first .subckt in a SPICE file."""
    for line in _spice_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise NetlistError(f"{path}: no .subckt")


# Gate-level Verilog

TOKEN = re.compile(r"""
    \s+ | //[^\n]* | /\*.*?\*/
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+ | \d+)
  | (?P<symbol>[()\[\];,.:{}=\#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup == "escaped":
            tokens.append(("name", match.group("escaped")[1:]))
        elif match.lastgroup:
            tokens.append((match.lastgroup, match.group(match.lastgroup)))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("the netlist ends early")
        return self.tokens[self.position]

    def take(self, kind=None, value=None):
        token = self.peek()
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def done(self):
        return self.position >= len(self.tokens)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take(value="[")
        high = int(self.take("number"))
        self.take(value=":")
        low = int(self.take("number"))
        self.take(value="]")
        return high, low

    def net(self):
        kind, value = self.peek()
        if kind == "number":
            raise NetlistError(f"constant {value} on a pin: tie cells are expected")
        if value in ("{", "}"):
            raise NetlistError("concatenation on a pin")
        name = self.take("name")
        if self.peek()[1] == "[":
            self.take(value="[")
            name += f"[{int(self.take('number'))}]"
            self.take(value="]")
        return name


def _bits(name, bus):
    if bus is None:
        return [name]
    high, low = bus
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def read_verilog(path):
    """Module name, ports by bit with their direction, declared nets and instances."""
    parser = Parser(tokenize(Path(path).read_text()))
    parser.take(value="module")
    module = parser.take("name")
    order = []
    if parser.peek()[1] == "(":
        parser.take(value="(")
        while parser.peek()[1] != ")":
            order.append(parser.take("name"))
            if parser.peek()[1] == ",":
                parser.take(value=",")
        parser.take(value=")")
    parser.take(value=";")

    ports = {}
    nets = set()
    instances = []
    while True:
        keyword = parser.take("name")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "wire"):
            bus = parser.range()
            while True:
                name = parser.take("name")
                bits = _bits(name, bus)
                nets.update(bits)
                if keyword != "wire":
                    if name not in order:
                        raise NetlistError(f"{keyword} {name} is not in the port list")
                    for bit in bits:
                        ports[bit] = keyword
                if parser.peek()[1] == ";":
                    break
                parser.take(value=",")
            parser.take(value=";")
            continue
        if keyword in ("inout", "assign", "reg", "supply0", "supply1", "tri"):
            raise NetlistError(f"'{keyword}' is not supported in a gate-level netlist")
        cell = keyword
        instance = parser.take("name")
        parser.take(value="(")
        pins = {}
        while parser.peek()[1] != ")":
            parser.take(value=".")
            pin = parser.take("name")
            parser.take(value="(")
            net = None if parser.peek()[1] == ")" else parser.net()
            parser.take(value=")")
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            pins[pin] = net
            if parser.peek()[1] == ",":
                parser.take(value=",")
        parser.take(value=")")
        parser.take(value=";")
        instances.append((cell, instance, pins))
    if not parser.done():
        raise NetlistError(f"text after endmodule: {parser.peek()[1]!r}")

    for name in order:
        if not any(bit == name or bit.startswith(name + "[") for bit in ports):
            raise NetlistError(f"port {name} has no direction")
    for cell, instance, pins in instances:
        for pin, net in pins.items():
            if net is not None and net not in nets:
                raise NetlistError(f"{instance}.{pin}: net {net} is not declared")
    return module, ports, instances


def read_def_components(path):
    """Instance name and cell of every DEF component."""
    text = Path(path).read_text()
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not section:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = re.findall(r"-\s+(\S+)\s+(\S+)", section.group(2))
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path}: {len(components)} components where the header says {section.group(1)}")
    return components


# SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_name(bit):
    match = re.fullmatch(r"(.+)\[(\d+)\]", bit)
    return (match.group(1) + match.group(2)).upper() if match else bit.upper()


class Names:
    """Node and instance names, checked for clashes as ngspice sees them (any case)."""

    def __init__(self, reserved):
        self.owners = {name.lower(): name for name in reserved}
        self.names = {}

    def get(self, original, prefix):
        if original not in self.names:
            name = prefix + spice_name(original)
            if name.lower() in self.owners:
                raise NetlistError(f"{original} and {self.owners[name.lower()]} both become {name}")
            self.owners[name.lower()] = original
            self.names[original] = name
        return self.names[original]


def is_physical(cell):
    return all(pin in POWER_PINS for pin in cell["pins"])


def convert(verilog, def_path, ports_path, cells, directions, power="VCCD", ground="VSSD"):
    """The SPICE lines of the subcircuit, and how many physical-only cells hold no devices."""
    module, verilog_ports, instances = read_verilog(verilog)
    subckt, spice_ports = read_ports(ports_path)
    if subckt != module:
        raise NetlistError(f"the module is {module} and the subcircuit {subckt}")
    for supply in (power, ground):
        if supply not in spice_ports:
            raise NetlistError(f"{supply} is not a port of {subckt}")
    supplies = {"power": power, "ground": ground}

    nodes = Names(spice_ports)
    port_nodes = {}
    outputs = []
    signal_ports = [port for port in spice_ports if port not in (power, ground)]
    for bit, direction in verilog_ports.items():
        port = port_name(bit)
        if port not in signal_ports:
            raise NetlistError(f"Verilog port {bit} has no port {port} in {ports_path}")
        if direction == "input":
            port_nodes[bit] = port
        else:
            outputs.append((bit, port))
    missing = set(signal_ports) - {port_name(bit) for bit in verilog_ports}
    if missing:
        raise NetlistError(f"ports {' '.join(sorted(missing))} are not in the Verilog")

    def node(net):
        return port_nodes[net] if net in port_nodes else nodes.get(net, "n_")

    instance_names = Names([])
    lines = []
    driven = set()
    for cell_name, instance, pins in instances:
        cell = cells.get(cell_name)
        if cell is None:
            raise NetlistError(f"{instance}: no subcircuit for cell {cell_name}")
        if is_physical(cell):
            raise NetlistError(f"{instance}: physical-only cell {cell_name} in the Verilog; "
                               "they are taken from the DEF")
        unknown = set(pins) - set(cell["pins"])
        if unknown:
            raise NetlistError(f"{instance}: {cell_name} has no pin {' '.join(sorted(unknown))}")
        name = instance_names.get(instance, "x")
        connections = []
        for pin in cell["pins"]:
            direction = directions.get(cell_name, {}).get(pin)
            if pin in POWER_PINS:
                if pins.get(pin) is not None:
                    raise NetlistError(f"{instance}: supply pin {pin} is connected in the Verilog")
                connections.append(supplies[POWER_PINS[pin]])
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
                if direction == "output":
                    driven.add(pins[pin])
            elif direction == "output":
                # An open output still needs a node of its own.
                connections.append(nodes.get(f"{instance}.{pin}", "n_open_"))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell_name} is not connected")
        lines.append(f"{name} {' '.join(connections)} {cell_name}")

    for bit, port in outputs:
        if bit not in driven:
            raise NetlistError(f"output {bit} is driven by no cell output")

    logic = Counter(cell for cell, _, _ in instances)
    placed = Counter()
    physical = []
    empty = 0
    for instance, cell_name in read_def_components(def_path):
        cell = cells.get(cell_name)
        if cell is None:
            raise NetlistError(f"{def_path}: no subcircuit for cell {cell_name} ({instance})")
        if not is_physical(cell):
            placed[cell_name] += 1
        elif cell["devices"] == 0:
            empty += 1
        else:
            supply_nodes = " ".join(supplies[POWER_PINS[pin]] for pin in cell["pins"])
            physical.append(f"{instance_names.get(instance, 'x')} {supply_nodes} {cell_name}")
    if placed != logic:
        difference = (placed - logic) + (logic - placed)
        raise NetlistError(f"the DEF and the Verilog place different cells: {dict(difference)}")

    buffers = []
    for bit, port in outputs:
        name = instance_names.get(f"{port.lower()}_buffer", "x_")
        buffers.append(f"{name} {node(bit)} {ground} {ground} {power} {power} {port} {BUFFER}")

    body = [f".subckt {subckt} {' '.join(spice_ports)}", "", "* Logic", *lines]
    if physical:
        body += ["", "* Physical-only cells with devices", *physical]
    body += ["", "* Output buffers", *buffers, "", f".ends {subckt}"]
    return body, empty


def kit_file(argument, relative):
    if argument:
        return argument
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError(f"PDK_ROOT is not set, and no path is given for {relative}")
    return os.path.join(root, KIT, relative)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("def_path", metavar="def")
    parser.add_argument("--ports", required=True, help="SPICE file whose first .subckt gives name and ports")
    parser.add_argument("--output", required=True)
    parser.add_argument("--cells", help="kit SPICE (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--lef", help="kit LEF, for pin directions (default: under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        cells = read_cells(kit_file(arguments.cells, "spice/sky130_fd_sc_hd.spice"))
        directions = read_directions(kit_file(arguments.lef, "lef/sky130_fd_sc_hd.lef"))
        if BUFFER not in cells or cells[BUFFER]["pins"] != ["A", "VGND", "VNB", "VPB", "VPWR", "X"]:
            raise NetlistError(f"{BUFFER} is missing or has other pins")
        body, empty = convert(arguments.verilog, arguments.def_path, arguments.ports, cells, directions)
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"gates_spice: {error}")

    header = [f"* Generated by flow/gates_spice.py from {arguments.verilog} and {arguments.def_path}; do not edit",
              f"* {empty} fill and tap cells hold no devices and are left out"]
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header + body) + "\n")


if __name__ == "__main__":
    main()
