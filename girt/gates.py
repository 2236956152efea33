"""The flow's gate-level netlist of girt_test as a SPICE subcircuit on the kit's standard cells."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from girt import spice

SUPPLIES = ("vdd", "vss")

# The kit's LEF gives these as the only output pins of its standard cells
OUTPUT_PINS = {"x", "y", "z", "q", "q_n", "gclk", "l_hi", "l_lo"}

# ngspice reads node names without case, and gnd and 0 are its ground
RESERVED = {"vdd", "vss", "0", "gnd"}

CAPACITANCE_UNITS = {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}

_TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|([().,;])|(\S)", re.S)
_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class GateError(Exception):
    pass


# Kit cells

def read_cells(path: Path) -> dict[str, list[str]]:
    """Pin order of every .subckt in the kit's standard-cell SPICE, in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GateError(f"cannot read the standard cells {path}: {error.strerror}") from None
    cells = spice.subcircuit_ports(text)
    if not cells:
        raise GateError(f"{path} holds no .subckt")
    return cells


# Structural Verilog

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str | None]
    line: int


@dataclass
class Module:
    source: Path
    name: str
    ports: list[str]
    directions: dict[str, str] = field(default_factory=dict)
    wires: set[str] = field(default_factory=set)
    instances: list[Instance] = field(default_factory=list)


def _tokens(text: str) -> list[tuple[str, int, bool]]:
    """Each token with its line, and whether it is a name."""
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        escaped, word, mark, other = match.groups()
        if escaped or word:
            tokens.append((escaped[1:] if escaped else word, line, True))
        elif mark or other:
            tokens.append((mark or other, line, False))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


class _Reader:
    def __init__(self, tokens: list[tuple[str, int, bool]], path: Path):
        self.tokens, self.path, self.index = tokens, path, 0

    def line(self) -> int:
        return self.tokens[min(self.index, len(self.tokens) - 1)][1] if self.tokens else 1

    def where(self) -> str:
        return f"{self.path}:{self.line()}"

    def peek(self) -> str | None:
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self, expected: str | None = None) -> str:
        if self.index >= len(self.tokens):
            raise GateError(f"{self.path}: ends early" + (f", expected '{expected}'" if expected else ""))
        token = self.tokens[self.index][0]
        if expected is not None and token != expected:
            raise GateError(f"{self.where()}: expected '{expected}', found '{token}'")
        self.index += 1
        return token

    def name(self) -> str:
        token = self.take()
        _, line, is_name = self.tokens[self.index - 1]
        if not is_name:
            raise GateError(f"{self.path}:{line}: expected a name, found '{token}'")
        return token

    def names_until_semicolon(self) -> list[str]:
        names = [self.name()]
        while self.take() == ",":
            names.append(self.name())
        if self.tokens[self.index - 1][0] != ";":
            raise GateError(f"{self.where()}: expected ',' or ';'")
        return names


def read_verilog(path: Path) -> Module:
    """One module of ports, scalar wires and cell instances with named pins, and nothing else."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror}") from None
    reader = _Reader(_tokens(text), path)

    reader.take("module")
    module = Module(Path(path), reader.name(), [])
    reader.take("(")
    if reader.peek() != ")":
        module.ports.append(reader.name())
        while reader.peek() == ",":
            reader.take(",")
            module.ports.append(reader.name())
    reader.take(")")
    reader.take(";")

    while True:
        line = reader.line()
        keyword = reader.name()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output"):
            for name in reader.names_until_semicolon():
                if name not in module.ports or name in module.directions:
                    raise GateError(f"{path}:{line}: {keyword} {name} is not a port, or is declared twice")
                module.directions[name] = keyword
        elif keyword == "wire":
            module.wires.update(reader.names_until_semicolon())
        elif keyword in ("assign", "inout", "reg", "supply0", "supply1", "module", "parameter", "tri"):
            raise GateError(f"{path}:{line}: '{keyword}' has no place in a netlist of cells")
        else:
            module.instances.append(_instance(reader, keyword, line))

    if reader.peek() is not None:
        raise GateError(f"{reader.where()}: '{reader.peek()}' after endmodule")
    undeclared = [port for port in module.ports if port not in module.directions]
    if undeclared:
        raise GateError(f"{path}: ports {', '.join(undeclared)} have no direction")
    return module


def _instance(reader: _Reader, cell: str, line: int) -> Instance:
    instance = Instance(cell, reader.name(), {}, line)
    reader.take("(")
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.name()
        if pin in instance.pins:
            raise GateError(f"{reader.path}:{line}: pin {pin} of {instance.name} is connected twice")
        reader.take("(")
        instance.pins[pin] = None if reader.peek() == ")" else reader.name()
        reader.take(")")
        if reader.peek() == ",":
            reader.take(",")
        elif reader.peek() != ")":
            raise GateError(f"{reader.where()}: expected ',' or ')' in {instance.name}")
    reader.take(")")
    reader.take(";")
    return instance


# SPEF

def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path: Path) -> dict[str, float]:
    """Total capacitance of every *D_NET in farads, by its unescaped net name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror}") from None
    scale = None
    names: dict[str, str] = {}
    totals: dict[str, float] = {}
    section = None
    for number, text in enumerate(lines, 1):
        fields = text.split()
        where = f"{path}:{number}"
        if not fields:
            continue
        keyword = fields[0]

        # Lines inside a net up to its *END
        if section == "net":
            if keyword == "*END":
                section = None
            elif keyword == "*D_NET":
                raise GateError(f"{where}: a *D_NET starts before the last one's *END")
            continue

        if keyword == "*C_UNIT":
            if len(fields) != 3 or not _NUMBER.match(fields[1]) or fields[2].upper() not in CAPACITANCE_UNITS:
                raise GateError(f"{where}: cannot read the capacitance unit '{text.strip()}'")
            scale = float(fields[1]) * CAPACITANCE_UNITS[fields[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "map"
        elif keyword == "*PORTS":
            section = "ports"
        elif keyword == "*D_NET":
            if scale is None:
                raise GateError(f"{where}: a *D_NET comes before *C_UNIT")
            if len(fields) != 3 or not _NUMBER.match(fields[2]):
                raise GateError(f"{where}: cannot read '{text.strip()}'")
            name = fields[1]
            if name.startswith("*"):
                if name not in names:
                    raise GateError(f"{where}: {name} is not in the name map")
                name = names[name]
            name = _unescape(name)
            if name in totals:
                raise GateError(f"{where}: net {name} appears twice")
            totals[name] = float(fields[2]) * scale
            if totals[name] < 0:
                raise GateError(f"{where}: net {name} has a negative capacitance")
            section = "net"
        elif keyword in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise GateError(f"{where}: {keyword} is not read here")
        elif section == "map" and re.fullmatch(r"\*\d+", keyword):
            if len(fields) != 2 or keyword in names:
                raise GateError(f"{where}: cannot read the name map entry '{text.strip()}'")
            names[keyword] = fields[1]
        elif section == "ports" and re.fullmatch(r"[^*].*|\*\d+", keyword):
            if len(fields) != 2 or fields[1] not in ("I", "O", "B"):
                raise GateError(f"{where}: cannot read the port '{text.strip()}'")
        elif keyword.startswith("*") and re.fullmatch(r"\*[A-Z_]+", keyword):
            section = None
        else:
            raise GateError(f"{where}: cannot read '{text.strip()}'")
    if section == "net":
        raise GateError(f"{path}: the last *D_NET has no *END")
    if scale is None:
        raise GateError(f"{path}: no *C_UNIT")
    if not totals:
        raise GateError(f"{path}: no *D_NET")
    return totals


# SPICE subcircuit

def safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def subcircuit(module: Module, capacitance: dict[str, float], cells: dict[str, list[str]],
               ports: list[str]) -> str:
    """The module as .subckt NAME PORTS... vdd vss, with each net's wiring capacitance to vss."""
    if sorted(module.ports) != sorted(ports):
        raise GateError(f"{module.name} has ports {' '.join(module.ports)}, expected {' '.join(ports)}")
    nets = set(module.ports) | module.wires
    spice_names = {port: port for port in module.ports}
    taken = {port.lower(): port for port in module.ports} | {name: name for name in RESERVED}
    for net in sorted(module.wires - set(module.ports)):
        spice_names[net] = _claim(safe(net), net, taken)

    lines = [f".subckt {module.name} {' '.join(ports)} vdd vss"]
    used = set()
    instance_names: dict[str, str] = {}
    for instance in module.instances:
        where = f"{module.source}:{instance.line}, {instance.cell} {instance.name}"
        if instance.cell.lower() not in cells:
            raise GateError(f"{where}: {instance.cell} is not one of the kit's standard cells")
        order = cells[instance.cell.lower()]
        pins = {pin.lower(): net for pin, net in instance.pins.items()}
        unknown = [pin for pin in instance.pins if pin.lower() not in order or pin.lower() in SUPPLIES]
        if unknown:
            raise GateError(f"{where}: no pin {', '.join(unknown)} to connect")
        name = _claim("x" + safe(instance.name), instance.name, instance_names)
        nodes = []
        for pin in order:
            net = pins.get(pin)
            if pin in SUPPLIES:
                nodes.append(pin)
            elif net is None and pin in OUTPUT_PINS:
                nodes.append(_claim(f"{name}_{pin}_open", f"{instance.name}.{pin}", taken))
            elif net is None:
                raise GateError(f"{where}: input {pin.upper()} is not connected")
            elif net not in nets:
                raise GateError(f"{where}: net {net} on pin {pin.upper()} is not declared")
            else:
                nodes.append(spice_names[net])
                used.add(net)
        lines.append(f"{name} {' '.join(nodes)} {instance.cell}")

    # wiring capacitance of every connected net and port
    missing = sorted((used | set(module.ports)) - set(capacitance))
    if missing:
        raise GateError(f"the SPEF has no *D_NET for {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    extra = sorted(set(capacitance) - nets)
    if extra:
        raise GateError(f"the SPEF has nets that the netlist lacks: {', '.join(extra[:5])}")
    for net in sorted(used | set(module.ports)):
        if capacitance[net] > 0:
            lines.append(f"c{spice_names[net]} {spice_names[net]} vss {capacitance[net]:.6g}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def _claim(candidate: str, original: str, taken: dict[str, str]) -> str:
    if candidate.lower() in taken:
        raise GateError(f"{original} becomes {candidate} in SPICE, which {taken[candidate.lower()]} already is")
    taken[candidate.lower()] = original
    return candidate


def convert(verilog: Path, spef: Path, ports: list[str], cells: Path = spice.STANDARD_CELLS) -> str:
    module = read_verilog(verilog)
    text = subcircuit(module, read_spef(spef), read_cells(cells), ports)
    return f"* {module.name} from {Path(verilog).name} and {Path(spef).name}, written by girt/gates.py\n" + text


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ports", required=True, help="subcircuit port order, comma separated, before vdd and vss")
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.verilog, arguments.spef, arguments.ports.split(","))
        arguments.output.write_text(text)
    except (GateError, OSError) as error:
        print(f"girt.gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
