#!/usr/bin/env python3
"""Gate-level Verilog on sky130_fd_sc_hd to a transistor-level SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
CELL_PREFIX = "sky130_fd_sc_hd__"
DEVICE_PREFIX = "sky130_fd_pr__"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
SUPPLIES = ("VDD", "VSS")

# The kit's models set scale=1e-6, so w and l must be given in microns. A size written
# in metres would fall far below this range.
MICRON_RANGE = (0.01, 1000.0)
SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


# Verilog reading

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-F_xXzZ?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text, source):
    tokens = []
    line = 1
    for match in TOKEN.finditer(strip_comments(text)):
        kind = match.lastgroup
        value = match.group(0)
        if kind == "space":
            line += value.count("\n")
            continue
        if kind == "other":
            raise NetlistError(f"{source}:{line}: unexpected character {value!r}")
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value, line))
    return tokens


def constant_bits(text, where):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-F_xXzZ?]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"{where}: undefined constant {text} (run setundef before writing)")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    if value >= 1 << width:
        raise NetlistError(f"{where}: constant {text} does not fit its width")
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def where(self):
        if self.position < len(self.tokens):
            return f"{self.source}:{self.tokens[self.position][2]}"
        return f"{self.source}:end of file"

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError(f"{self.where()}: unexpected end of file")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"{self.where()}: expected {wanted}, found {token[1]!r}")
        self.position += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] != "name":
            self.position += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek()[0] is not None:
            self.take("name", "module")
            found.append(self.module())
        return found

    def module(self):
        module = Module(self.take("name")[1])
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    module.port_order.append(self.take("name")[1])
                    if self.accept(")"):
                        break
                    self.take("punct", ",")
        self.take("punct", ";")

        while True:
            kind, value, _ = self.peek()
            if kind == "name" and value == "endmodule":
                self.position += 1
                break
            if kind == "name" and value in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif kind == "name" and value == "assign":
                self.assignment(module)
            elif kind == "name":
                self.instance(module)
            else:
                raise NetlistError(f"{self.where()}: cannot parse statement starting {value!r}")

        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"{self.source}: port {port} of {module.name} has no direction")
        return module

    def declaration(self, module):
        keyword = self.take("name")[1]
        if self.peek()[1] in ("reg", "logic", "signed"):
            raise NetlistError(f"{self.where()}: {self.peek()[1]} in a gate-level netlist")
        bits = None
        if self.accept("["):
            high = int(self.take("number")[1])
            self.take("punct", ":")
            low = int(self.take("number")[1])
            self.take("punct", "]")
            bits = (high, low)
        while True:
            name = self.take("name")[1]
            if name in module.ranges and module.ranges[name] != bits:
                raise NetlistError(f"{self.where()}: {name} declared with two widths")
            module.ranges[name] = bits
            if keyword != "wire":
                if keyword == "inout":
                    raise NetlistError(f"{self.where()}: inout port {name} is not supported")
                module.directions[name] = keyword
            if self.accept(";"):
                return
            self.take("punct", ",")

    def expression(self, module):
        where = self.where()
        kind, value, _ = self.peek()
        if kind == "const":
            self.position += 1
            return constant_bits(value, where)
        if kind == "punct" and value == "{":
            self.position += 1
            bits = []
            while True:
                bits.extend(self.expression(module))
                if self.accept("}"):
                    return bits
                self.take("punct", ",")
        if kind == "name":
            self.position += 1
            if value not in module.ranges:
                raise NetlistError(f"{where}: net {value} is not declared")
            bus = module.ranges[value]
            if self.accept("["):
                index = int(self.take("number")[1])
                if self.accept(":"):
                    raise NetlistError(f"{where}: part select of {value} is not supported")
                self.take("punct", "]")
                if bus is None:
                    raise NetlistError(f"{where}: bit select on scalar {value}")
                if not min(bus) <= index <= max(bus):
                    raise NetlistError(f"{where}: {value}[{index}] is outside [{bus[0]}:{bus[1]}]")
                return [(value, index)]
            if bus is None:
                return [(value, None)]
            step = -1 if bus[0] >= bus[1] else 1
            return [(value, index) for index in range(bus[0], bus[1] + step, step)]
        raise NetlistError(f"{where}: cannot parse expression at {value!r}")

    def assignment(self, module):
        self.take("name", "assign")
        where = self.where()
        left = self.expression(module)
        self.take("punct", "=")
        right = self.expression(module)
        self.take("punct", ";")
        if any(bit[0] == "const" for bit in left):
            raise NetlistError(f"{where}: constant on the left of an assign")
        if len(left) != len(right):
            raise NetlistError(f"{where}: assign of {len(right)} bits to {len(left)} bits")
        module.assigns.extend(zip(left, right))

    def instance(self, module):
        where = self.where()
        cell = self.take("name")[1]
        if self.peek()[1] == "#":
            raise NetlistError(f"{where}: parameters on instance of {cell}")
        name = self.take("name")[1]
        self.take("punct", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if self.peek()[1] != ".":
                    raise NetlistError(f"{self.where()}: {name} must connect its pins by name")
                self.take("punct", ".")
                pin = self.take("name")[1]
                self.take("punct", "(")
                if self.accept(")"):
                    bits = []
                else:
                    bits = self.expression(module)
                    self.take("punct", ")")
                if len(bits) > 1:
                    raise NetlistError(f"{where}: pin {pin} of {name} gets a {len(bits)}-bit bus")
                if pin in pins:
                    raise NetlistError(f"{where}: pin {pin} of {name} is connected twice")
                pins[pin] = bits[0] if bits else None
                if self.accept(")"):
                    break
                self.take("punct", ",")
        self.take("punct", ";")
        module.instances.append((cell, name, pins, where))


# kit files

def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


def read_kit_cells(path):
    """Return {cell: (pins, raw lines)} for every .subckt in the kit's SPICE file."""
    cells = {}
    lines = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if lines is None:
            if words and words[0].lower() == ".subckt":
                lines = [line]
            continue
        lines.append(line)
        if words and words[0].lower() == ".ends":
            header = logical_lines(lines)[0].split()
            if any("=" in word for word in header):
                raise NetlistError(f"{path}: parameters on .subckt {header[1]}")
            cells[header[1]] = (header[2:], lines)
            lines = None
    if lines is not None:
        raise NetlistError(f"{path}: {lines[0].split()[1]} has no .ends")
    return cells


def logical_lines(lines):
    """Join '+' continuations and drop comments and blank lines."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation without a line: {line!r}")
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


def check_cell_body(name, lines):
    """Check that a kit cell holds only kit devices in microns, and return the cells it calls."""
    children = set()
    for text in logical_lines(lines)[1:]:
        words = text.split()
        if words[0].lower() == ".ends":
            continue
        if words[0][0].upper() != "X":
            raise NetlistError(f"{name}: element {words[0]} is not a kit device or cell")
        positional = [word for word in words[1:] if "=" not in word]
        target = positional[-1]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if target.startswith(CELL_PREFIX):
            children.add(target)
        elif target.startswith(DEVICE_PREFIX):
            if "fet" in target and not {"w", "l"} <= parameters.keys():
                raise NetlistError(f"{name}: {words[0]} ({target}) has no w or l")
            for key in ("w", "l"):
                if key not in parameters:
                    continue
                try:
                    value = spice_value(parameters[key])
                except ValueError:
                    raise NetlistError(f"{name}: {words[0]} has {key}={parameters[key]}, not a number")
                if not MICRON_RANGE[0] <= value <= MICRON_RANGE[1]:
                    raise NetlistError(
                        f"{name}: {words[0]} has {key}={parameters[key]}, which is not in microns "
                        f"(the kit's models run at scale=1e-6)")
        else:
            raise NetlistError(f"{name}: {words[0]} uses {target}, which is not a kit device")
    return children


def read_liberty_cells(path, wanted):
    """Return {cell: (pin directions, is sequential)} for the wanted cells."""
    text = Path(path).read_text()
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', text)]
    cells = {}
    for number, (start, name) in enumerate(starts):
        if name not in wanted:
            continue
        end = starts[number + 1][0] if number + 1 < len(starts) else len(text)
        body = text[start:end]
        pins = {}
        for match in re.finditer(r'\bpin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', body):
            direction = re.compile(r'\bdirection\s*:\s*"?(\w+)"?').search(body, match.end())
            if direction is None:
                raise NetlistError(f"{path}: pin {match.group(1)} of {name} has no direction")
            pins[match.group(1)] = direction.group(1)
        sequential = re.search(r"\b(ff|latch)\s*\(", body) is not None
        cells[name] = (pins, sequential)
    return cells


# netlist

class Nets:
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


def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def build(module, kit, liberty, port_names, registered_outputs):
    nets = Nets()
    for left, right in module.assigns:
        nets.join(left, right)

    port_bits = {}
    for port in port_names:
        if module.ranges.get(port) is not None:
            raise NetlistError(f"port {port} is a bus (split it before writing the netlist)")
        port_bits[(port, None)] = port
        nets.find((port, None))

    used = {}
    for cell, name, pins, where in module.instances:
        if cell not in kit:
            raise NetlistError(f"{where}: {name} is a {cell}, which is not a cell of the kit")
        for pin, bit in pins.items():
            if bit is not None:
                nets.find(bit)
        used.setdefault(cell, []).append(name)

    # Name every net. A net that holds a port takes its name, a net that holds a
    # constant is driven by a tie cell.
    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), []).append(bit)
    names = {}
    ties = {0: [], 1: []}
    taken = set(SUPPLIES)
    for root, bits in sorted(groups.items(), key=lambda item: str(item[0])):
        ports = sorted(port_bits[bit] for bit in bits if bit in port_bits)
        values = {bit[1] for bit in bits if bit[0] == "const"}
        if len(ports) > 1:
            raise NetlistError(f"ports {' and '.join(ports)} are joined by assigns")
        if len(values) > 1:
            raise NetlistError(f"an assign joins 1'b0 and 1'b1 ({', '.join(map(str, bits))})")
        if ports and values and module.directions[ports[0]] != "output":
            raise NetlistError(f"input port {ports[0]} is tied to a constant")
        if ports:
            name = ports[0]
        elif values:
            name = "tie_hi" if 1 in values else "tie_lo"
        else:
            name = min(spice_name(bit) for bit in bits if bit[0] != "const")
        if name.upper() in SUPPLIES:
            raise NetlistError(f"net {name} clashes with a supply")
        if values:
            value = values.pop()
            if name not in ties[value]:
                ties[value].append(name)
        elif name in taken:
            raise NetlistError(f"two nets map to the SPICE name {name}")
        taken.add(name)
        names[root] = name

    liberty_cells = {}
    if liberty:
        liberty_cells = read_liberty_cells(liberty, set(used))
        missing = set(used) - set(liberty_cells)
        if missing:
            raise NetlistError(f"{', '.join(sorted(missing))} not found in {liberty}")

    lines = []
    drivers = {port: [("input", port)] for port in port_names
               if module.directions[port] == "input"}
    loads = {port for port in port_names if module.directions[port] == "output"}
    instance_names = set()
    for cell, name, pins, where in module.instances:
        kit_pins = kit[cell][0]
        unknown = set(pins) - set(kit_pins)
        if unknown:
            raise NetlistError(f"{where}: {name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        directions = liberty_cells.get(cell, ({}, False))[0]
        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                if pin in pins:
                    raise NetlistError(f"{where}: {name} connects supply pin {pin} in Verilog")
                nodes.append(POWER_PINS[pin])
                continue
            bit = pins.get(pin)
            if bit is None:
                if directions.get(pin) != "output":
                    state = "unconnected" if pin in pins else "missing"
                    raise NetlistError(f"{where}: pin {pin} of {name} ({cell}) is {state}, "
                                       "and only an output (known from the Liberty) may be left open")
                nodes.append(spice_name((f"open_{name}", pin)))
                continue
            node = names[nets.find(bit)]
            nodes.append(node)
            if directions.get(pin) == "output":
                drivers.setdefault(node, []).append((cell, name))
            else:
                loads.add(node)
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if element in instance_names:
            raise NetlistError(f"two instances map to the SPICE name {element}")
        instance_names.add(element)
        lines.append(f"{element} {' '.join(nodes)} {cell}")

    # tie cells, one HI and one LO each
    tie_pins = kit.get(TIE_CELL, (None,))[0]
    if ties[0] or ties[1]:
        if tie_pins is None:
            raise NetlistError(f"{TIE_CELL} is not in the kit file")
        count = max(len(ties[0]), len(ties[1]))
        for number in range(count):
            outputs = {"HI": ties[1][number] if number < len(ties[1]) else f"open_tie{number}_HI",
                       "LO": ties[0][number] if number < len(ties[0]) else f"open_tie{number}_LO"}
            nodes = [POWER_PINS[pin] if pin in POWER_PINS else outputs[pin] for pin in tie_pins]
            element = f"Xtie{number}"
            if element in instance_names:
                raise NetlistError(f"two instances map to the SPICE name {element}")
            lines.append(f"{element} {' '.join(nodes)} {TIE_CELL}")
            for node in outputs.values():
                drivers.setdefault(node, []).append((TIE_CELL, element))
        used.setdefault(TIE_CELL, []).append("tie")

    if liberty:
        for node in sorted(set(drivers) | loads):
            found = drivers.get(node, [])
            if len(found) > 1:
                names_found = ", ".join(name for _, name in found)
                raise NetlistError(f"net {node} has {len(found)} drivers ({names_found})")
            if not found:
                raise NetlistError(f"net {node} has no driver")

    if registered_outputs:
        if not liberty:
            raise NetlistError("checking registered outputs needs the Liberty file")
        for port in port_names:
            if module.directions[port] != "output":
                continue
            cell, name = drivers[port][0]
            if not liberty_cells.get(cell, ({}, False))[1]:
                raise NetlistError(f"output {port} is driven by {name} ({cell}), not by a flip-flop")

    return lines, used


def cell_definitions(kit, used):
    """Kit .subckt text of the used cells and of every cell they call."""
    wanted = []
    pending = sorted(used)
    while pending:
        cell = pending.pop(0)
        if cell in wanted:
            continue
        if cell not in kit:
            raise NetlistError(f"{cell} is called from a kit cell but not defined in the kit file")
        wanted.append(cell)
        pending.extend(sorted(check_cell_body(cell, kit[cell][1]) - set(wanted)))
    text = []
    for cell in sorted(wanted):
        text.extend(kit[cell][1])
        text.append("")
    return wanted, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist from write_verilog -noattr")
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--liberty", help="Liberty file, for pin directions and flip-flops")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--registered-outputs", action="store_true",
                        help="fail unless every output port is driven by a flip-flop")
    arguments = parser.parse_args()

    try:
        source = Path(arguments.verilog)
        modules = Parser(tokenize(source.read_text(), source.name), source.name).modules()
        matching = [module for module in modules if module.name == arguments.top]
        if len(matching) != 1:
            raise NetlistError(f"{source.name}: expected one module {arguments.top}, "
                               f"found {len(matching)}")
        module = matching[0]
        if len(modules) > 1:
            others = ", ".join(m.name for m in modules if m is not module)
            raise NetlistError(f"{source.name}: modules beside {arguments.top} ({others}) "
                               "are not expected in a flat netlist")
        kit = read_kit_cells(arguments.cells)
        lines, used = build(module, kit, arguments.liberty, module.port_order,
                            arguments.registered_outputs)
        wanted, definitions = cell_definitions(kit, used)
    except (NetlistError, OSError) as error:
        sys.exit(f"ctrl_netlist: {error}")

    ports = " ".join(module.port_order + list(SUPPLIES))
    text = [f"* {module.name} on sky130_fd_sc_hd, from {source.name}",
            "",
            f".subckt {module.name} {ports}",
            *lines,
            f".ends {module.name}",
            "",
            f"* kit cells copied from {Path(arguments.cells).name}",
            "",
            *definitions]
    Path(arguments.output).write_text("\n".join(text) + "\n")
    print(f"ctrl_netlist: {len(lines)} instances, {len(wanted)} kit cells, wrote {arguments.output}")


if __name__ == "__main__":
    main()
