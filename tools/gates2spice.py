#!/usr/bin/env python3
"""Convert a Yosys gate netlist of sky130_fd_sc_hd cells into a SPICE subcircuit of the kit's cells."""

import argparse
import os
import re
import sys
from collections import defaultdict

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
RESERVED_NODES = {"0", "gnd"}


class ConversionError(Exception):
    pass


# Kit views

def default_kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell SPICE, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read the cell SPICE {path}: {error}")

    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1].lower()] = (fields[1], pins)
    if not cells:
        raise ConversionError(f"no .subckt found in the cell SPICE {path}")
    return cells


def read_pin_directions(path):
    """Signal pin directions of every cell in a Liberty file; supply pins (pg_pin) are left out."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read the Liberty file {path}: {error}")

    token = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)|\bpin\s*\(\s*"?([\w$]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    cells = {}
    cell = None
    pin = None
    for match in token.finditer(text):
        if match.group(1):
            cell = cells.setdefault(match.group(1).lower(), {})
            pin = None
        elif match.group(2):
            pin = match.group(2)
        elif cell is not None and pin is not None:
            cell[pin] = match.group(3)
            pin = None
    if not cells:
        raise ConversionError(f"no cell found in the Liberty file {path}")
    return cells


# Verilog tokens and statements

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<escaped>\\\S+)
      | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{},;.:=\#])
    """,
    re.VERBOSE,
)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"line {line}: cannot parse {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value, text.count("\n", 0, match.start()) + 1))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind == "end":
            raise ConversionError("unexpected end of the netlist")
        if expected is not None and value != expected:
            raise ConversionError(f"line {line}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def take_name(self):
        kind, value, line = self.take()
        if kind != "name":
            raise ConversionError(f"line {line}: expected a name, found {value!r}")
        return value

    def take_number(self):
        kind, value, line = self.take()
        if kind != "number":
            raise ConversionError(f"line {line}: expected a number, found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = self.take_number()
        self.take(":")
        lsb = self.take_number()
        self.take("]")
        return msb, lsb

    def expression(self):
        """A list of bits, most significant first; a bit is (net, index) or ('', constant character)."""
        kind, value, line = self.peek()
        if value == "{":
            self.take("{")
            bits = self.expression()
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.expression()
            self.take("}")
            return bits
        if kind == "constant":
            self.take()
            return constant_bits(value, line)
        if kind == "number":
            raise ConversionError(f"line {line}: unsized constant {value}")
        name = self.take_name()
        if self.peek()[1] != "[":
            return [(name, None)]
        self.take("[")
        first = self.take_number()
        if self.peek()[1] == ":":
            self.take(":")
            last = self.take_number()
            self.take("]")
            step = -1 if first >= last else 1
            return [(name, index) for index in range(first, last + step, step)]
        self.take("]")
        return [(name, first)]


def constant_bits(text, line):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width, base, digits = match.groups()
    digits = digits.replace("_", "").lower()
    if base.lower() != "b":
        raise ConversionError(f"line {line}: constant {text} is not binary")
    if width:
        digits = digits.rjust(int(width), digits[0] if digits[0] in "xz" else "0")[-int(width):]
    return [("", digit) for digit in digits]


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []


def parse_netlist(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] != "end":
        kind, value, line = parser.take()
        if value != "module":
            raise ConversionError(f"line {line}: expected 'module', found {value!r}")
        module = parse_module(parser)
        if module.name in modules:
            raise ConversionError(f"module {module.name} defined twice")
        modules[module.name] = module
    return modules


def parse_module(parser):
    module = Module(parser.take_name())
    if parser.peek()[1] == "#":
        raise ConversionError(f"module {module.name}: parameters are not supported")
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            kind, value, line = parser.peek()
            if value in ("input", "output", "inout"):
                raise ConversionError(f"line {line}: ANSI port declarations are not supported")
            module.header.append(parser.take_name())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    while True:
        kind, value, line = parser.peek()
        if value == "endmodule":
            parser.take()
            return module
        if value in ("input", "output", "inout", "wire"):
            parser.take()
            width = parser.range()
            while True:
                name = parser.take_name()
                if value != "wire":
                    module.directions[name] = value
                if name in module.widths and module.widths[name] != width:
                    raise ConversionError(f"line {line}: {name} declared with two widths")
                module.widths[name] = width
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif value == "assign":
            parser.take()
            left = parser.expression()
            parser.take("=")
            right = parser.expression()
            parser.take(";")
            module.assigns.append((left, right, line))
        elif kind == "name" and value not in ("reg", "always", "initial", "parameter", "localparam", "supply0",
                                              "supply1", "tri", "wor", "wand", "generate", "function", "task"):
            module.instances.append(parse_instance(parser))
        else:
            raise ConversionError(f"line {line}: cannot convert a statement starting with {value!r}")


def parse_instance(parser):
    cell = parser.take_name()
    kind, value, line = parser.peek()
    if value == "#":
        raise ConversionError(f"line {line}: parameters on instance of {cell} are not supported")
    name = parser.take_name()
    parser.take("(")
    connections = {}
    while parser.peek()[1] != ")":
        kind, value, pin_line = parser.peek()
        if value != ".":
            raise ConversionError(f"line {pin_line}: instance {name} connects by position, not by name")
        parser.take(".")
        pin = parser.take_name()
        parser.take("(")
        bits = [] if parser.peek()[1] == ")" else parser.expression()
        parser.take(")")
        if pin in connections:
            raise ConversionError(f"line {pin_line}: pin {pin} of instance {name} connected twice")
        connections[pin] = (bits, pin_line)
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return cell, name, connections, line


# Nodes

class Nodes:
    """Union-find over net bits joined by assigns."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def sanitize(name):
    name = name.replace("[", "_").replace("]", "").replace(".", "_")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bit_name(name, index):
    bus = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", name)
    if index is None and bus:
        name, index = bus.group(1), int(bus.group(2))
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise ConversionError(f"port {name} has no legal SPICE name")
    return name if index is None else f"{name}{index}"


def bits_of(module, name):
    if name not in module.widths:
        raise ConversionError(f"{name} is not declared in module {module.name}")
    width = module.widths[name]
    if width is None:
        return [(name, None)]
    msb, lsb = width
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def expand(module, bits, where):
    """Whole-bus references become their bits."""
    expanded = []
    for name, index in bits:
        if name and index is None:
            if name not in module.widths:
                raise ConversionError(f"{where}: {name} is not declared")
            expanded += bits_of(module, name)
        else:
            expanded.append((name, index))
    return expanded


def check_bit(module, bit, where):
    name, index = bit
    if name == "":
        raise ConversionError(f"{where}: constant {index} has no tie cell; map constants to cells in synthesis")
    if name not in module.widths:
        raise ConversionError(f"{where}: {name} is not declared")
    width = module.widths[name]
    if width is None and index is not None:
        raise ConversionError(f"{where}: {name} is a scalar and cannot take [{index}]")
    if width is not None and not min(width) <= index <= max(width):
        raise ConversionError(f"{where}: {name}[{index}] is outside [{width[0]}:{width[1]}]")


# Conversion

def convert(text, cells, directions, top=None, ports=None, power="VDDD", ground="VSSD", source="netlist"):
    modules = parse_netlist(text)
    if not modules:
        raise ConversionError(f"no module in {source}")
    if top is None:
        if len(modules) > 1:
            raise ConversionError(f"{len(modules)} modules in {source}; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise ConversionError(f"module {top} not found in {source}")
    module = modules[top]
    if not module.instances:
        raise ConversionError(f"module {top} has no cell instances")

    # Ports
    for name in module.header:
        if name not in module.directions:
            raise ConversionError(f"port {name} of {top} has no direction")
    for name in module.directions:
        if name not in module.header:
            raise ConversionError(f"{name} is declared {module.directions[name]} but is not a port of {top}")
    port_bits = {}
    for name in module.header:
        for bit in bits_of(module, name):
            port_bits[bit] = port_bit_name(*bit)
    port_names = list(port_bits.values())
    folded = [name.lower() for name in port_names + [power, ground]]
    if len(set(folded)) != len(folded) or RESERVED_NODES & set(folded):
        raise ConversionError(f"port names clash with each other or with the supplies: {' '.join(port_names)}")

    if ports is not None:
        if sorted(ports) != sorted(port_names):
            missing = sorted(set(port_names) - set(ports))
            extra = sorted(set(ports) - set(port_names))
            raise ConversionError(f"port list does not match {top}: missing {missing}, not in the netlist {extra}")
        port_names = list(ports)

    # Assigns
    nodes = Nodes()
    for left, right, line in module.assigns:
        left = expand(module, left, f"line {line}")
        right = expand(module, right, f"line {line}")
        if len(left) != len(right):
            raise ConversionError(f"line {line}: assign of {len(right)} bits to {len(left)} bits")
        for target, value in zip(left, right):
            check_bit(module, target, f"line {line}")
            check_bit(module, value, f"line {line}")
            nodes.join(target, value)

    # Instances
    used_names = {}
    lines = []
    drivers = defaultdict(list)
    loads = defaultdict(list)
    unconnected = []
    for cell, name, connections, line in module.instances:
        where = f"line {line}, instance {name}"
        if cell.lower() not in cells or not cell.startswith(CELL_PREFIX):
            raise ConversionError(f"{where}: unknown cell {cell}")
        if cell.lower() not in directions:
            raise ConversionError(f"{where}: cell {cell} is not in the Liberty file")
        kit_name, kit_pins = cells[cell.lower()]
        pin_directions = directions[cell.lower()]

        for pin in connections:
            if pin not in kit_pins:
                raise ConversionError(f"{where}: {cell} has no pin {pin}")
            if pin in POWER_PINS + GROUND_PINS:
                raise ConversionError(f"{where}: supply pin {pin} is connected in the netlist; write it without")

        instance = "X" + sanitize(name)
        if instance.lower() in used_names:
            raise ConversionError(f"{where}: instance name {instance} clashes with {used_names[instance.lower()]}")
        used_names[instance.lower()] = name

        pin_nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                pin_nodes.append(("fixed", power))
                continue
            if pin in GROUND_PINS:
                pin_nodes.append(("fixed", ground))
                continue
            direction = pin_directions.get(pin)
            if direction not in ("input", "output", "inout"):
                raise ConversionError(f"{where}: pin {pin} of {cell} is neither a signal nor VPWR, VPB, VGND, VNB")
            bits, pin_line = connections.get(pin, ([], line))
            bits = expand(module, bits, f"line {pin_line}, instance {name}")
            if not bits:
                if direction != "output":
                    raise ConversionError(f"{where}: input {pin} is not connected")
                unconnected.append(f"unconnected_{sanitize(name)}_{pin}")
                pin_nodes.append(("fixed", unconnected[-1]))
                continue
            if len(bits) != 1:
                raise ConversionError(f"line {pin_line}, instance {name}: pin {pin} gets {len(bits)} bits")
            check_bit(module, bits[0], f"line {pin_line}, instance {name}, pin {pin}")
            root = nodes.find(bits[0])
            if direction in ("output", "inout"):
                drivers[root].append(f"{name}.{pin}")
            if direction in ("input", "inout"):
                loads[root].append(f"{name}.{pin}")
            pin_nodes.append(("net", root))
        lines.append((instance, pin_nodes, kit_name))

    # Node names
    for name in module.header:
        for bit in bits_of(module, name):
            nodes.find(bit)
    classes = defaultdict(list)
    for bit in list(nodes.parent):
        classes[nodes.find(bit)].append(bit)

    taken = {name.lower() for name in port_names} | {power.lower(), ground.lower()} | RESERVED_NODES
    for name in unconnected:
        if name.lower() in taken:
            raise ConversionError(f"unconnected output node {name} clashes with another node")
        taken.add(name.lower())
    node_names = {}
    for root in sorted(classes, key=lambda bit: (bit[0], -1 if bit[1] is None else bit[1])):
        members = set(classes[root]) | {root}
        in_ports = sorted(port_bits[bit] for bit in members if bit in port_bits)
        if len(in_ports) > 1:
            raise ConversionError(f"an assign joins ports {' and '.join(in_ports)}, which one SPICE node cannot carry")
        if in_ports:
            node_names[root] = in_ports[0]
            continue
        net, index = min(members, key=lambda bit: (bit[0].startswith("_"), bit[0], bit[1] or 0))
        base = sanitize(net if index is None else f"{net}_{index}")
        candidate = base
        suffix = 1
        while candidate.lower() in taken:
            suffix += 1
            candidate = f"{base}_{suffix}"
        taken.add(candidate.lower())
        node_names[root] = candidate

    # Drivers and loads
    driven = {}
    for root in classes:
        members = set(classes[root]) | {root}
        inputs = [port_bits[bit] for bit in members if bit in port_bits and module.directions[bit[0]] == "input"]
        driven[root] = drivers.get(root, []) + inputs
        if len(driven[root]) > 1:
            raise ConversionError(f"node {node_names[root]} has {len(driven[root])} drivers: {', '.join(driven[root])}")
    for root in classes:
        members = set(classes[root]) | {root}
        outputs = [port_bits[bit] for bit in members if bit in port_bits and module.directions[bit[0]] == "output"]
        used_by = loads.get(root, []) + outputs
        if used_by and not driven[root]:
            raise ConversionError(f"node {node_names[root]} has no driver but feeds {', '.join(used_by)}")

    # Text
    output = [f"* {top} as sky130_fd_sc_hd cells, from {os.path.basename(source)}",
              f".subckt {top} {power} {ground} {' '.join(port_names)}"]
    for instance, pin_nodes, kit_name in lines:
        names = [value if kind == "fixed" else node_names[value] for kind, value in pin_nodes]
        output.append(f"{instance} {' '.join(names)} {kit_name}")
    output.append(f".ends {top}")
    return "\n".join(output) + "\n", len(lines), len(unconnected)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist from write_verilog -noattr")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--ports", help="subcircuit port order after the supplies, space-separated")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSSD")
    parser.add_argument("--cells", default=default_kit_path("spice", "sky130_fd_sc_hd.spice"),
                        help="the kit's cell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--liberty", default=default_kit_path("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                        help="Liberty file for pin directions (default: typical, from $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        if not args.cells or not args.liberty:
            raise ConversionError("PDK_ROOT is not set; give --cells and --liberty")
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read {args.netlist}: {error}")
        cells = read_cell_pins(args.cells)
        directions = read_pin_directions(args.liberty)
        ports = args.ports.split() if args.ports is not None else None
        spice, count, dangling = convert(text, cells, directions, args.top, ports, args.power, args.ground,
                                         args.netlist)

        directory = os.path.dirname(args.output)
        if directory:
            os.makedirs(directory, exist_ok=True)
        partial = args.output + ".partial"
        with open(partial, "w") as handle:
            handle.write(spice)
        os.replace(partial, args.output)
    except ConversionError as error:
        print(f"gates2spice: {error}", file=sys.stderr)
        return 1

    print(f"gates2spice: {count} cells, {dangling} unconnected outputs, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
