# Netlist reading for the command benches

import os
import re
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAP_SUBCKTS = ("cparasitic",)
ELEMENT_LETTERS = "abcdefghijklmnopqrstuvwxyz"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
TOKEN = re.compile(r"[^\s=]+=(?:\{[^}]*\}|'[^']*'|\S+)|\S+")
GROUNDS = ("0", "gnd")


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    kind: str
    nets: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = None


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)


@dataclass
class Placed:
    element: Element
    block: str
    parent: str
    nodes: list

    @property
    def path(self):
        return f"{self.parent}.{self.element.name}" if self.parent else self.element.name

    def spice_name(self):
        # ngspice names an element inside instances by its letter, the path, then itself
        if self.element.kind == "mos" and self.element.name.startswith("x"):
            return f"n.{self.path}.n{self.element.model}"
        if self.element.kind == "cap" and self.element.name.startswith("x"):
            return f"c.{self.path}.c1"
        name = self.element.name
        return f"{name[0]}.{self.parent}.{name}" if self.parent else name

    def probe(self, quantity):
        return f"@{self.spice_name()}[{quantity}]"


@dataclass
class Unit:
    label: str
    placed: Placed
    swapped: bool

    @property
    def block(self):
        return self.placed.block

    @property
    def path(self):
        return self.placed.path

    def probe(self, quantity):
        return self.placed.probe(quantity)

    def junction(self, net):
        # junction capacitance of whichever diffusion sits on this local net
        nets = self.placed.element.nets
        if nets[0] == net:
            return self.probe("cjd")
        if nets[2] == net:
            return self.probe("cjs")
        raise NetlistError(f"{self.label} ({self.path}) has no diffusion on {net}")


def parse_value(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text, source):
    # join continuation lines, drop comments and control sections
    lines = []
    control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw.strip(), maxsplit=1)[0].strip()
        keyword = line.split()[0].lower() if line else ""
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def parse_element(line, where):
    words = TOKEN.findall(line)
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)

    # subcircuit instances: kit transistors, wire capacitors or blocks
    if name[0] == "x":
        if not positional:
            raise NetlistError(f"{where}: instance without a subcircuit: {line!r}")
        model, nets = positional[-1], positional[:-1]
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"{where}: {model} needs 4 nets: {line!r}")
            return Element(name, "mos", nets, model, params)
        if model in CAP_SUBCKTS:
            if len(nets) != 2 or "c" not in params:
                raise NetlistError(f"{where}: {model} needs 2 nets and c: {line!r}")
            return Element(name, "cap", nets, model, params, parse_value(params["c"]))
        return Element(name, "instance", nets, model, params)

    # MOS elements
    if name[0] == "m":
        if len(positional) != 5:
            raise NetlistError(f"{where}: MOS needs 4 nets and a model: {line!r}")
        return Element(name, "mos", positional[:4], positional[4], params)

    # capacitors, value positional or as c=
    if name[0] == "c":
        if len(positional) < 2:
            raise NetlistError(f"{where}: capacitor needs 2 nets: {line!r}")
        if len(positional) >= 3 and NUMBER.fullmatch(positional[2]):
            value = parse_value(positional[2])
        elif "c" in params:
            value = parse_value(params["c"])
        else:
            raise NetlistError(f"{where}: capacitor without a value: {line!r}")
        return Element(name, "cap", positional[:2], "", params, value)

    if name[0] not in ELEMENT_LETTERS:
        raise NetlistError(f"{where}: unparsed line: {line!r}")
    return Element(name, "other", positional, "", params)


def read_text(text, source="<text>", root=None, netlist=None, inside=None):
    # inside: the subcircuit open where this text is included, whose elements it adds to
    netlist = netlist or Netlist()
    current = inside
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            words = line.lower().split()
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            if words[1] in netlist.subckts:
                raise NetlistError(f"{where}: subcircuit {words[1]} is defined twice")
            current = Subckt(words[1], ports)
            netlist.subckts[current.name] = current
        elif keyword == ".ends":
            if not current or current is inside:
                raise NetlistError(f"{where}: .ends with no .subckt open in this file")
            current = None

        # included files, found beside this one or under the project's root
        elif keyword in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{where}: .include without a file")
            read_file(include_path(words[1], source, root), root, netlist, current)
        elif keyword.startswith("."):
            continue
        elif current:
            current.elements.append(parse_element(line.lower(), where))
        else:
            netlist.top.append(parse_element(line.lower(), where))
    if current is not inside:
        raise NetlistError(f"{source}: no .ends for subcircuit {current.name}, file cut short?")
    return netlist


def include_path(name, source, root):
    name = name.strip("\"'")
    places = [name] if os.path.isabs(name) else [os.path.join(os.path.dirname(source), name)]
    if root and not os.path.isabs(name):
        places.append(os.path.join(root, name))
    for place in places:
        if os.path.isfile(place):
            return place
    raise NetlistError(f"{source}: included file {name} not found")


def read_file(path, root=None, netlist=None, inside=None):
    with open(path) as stream:
        return read_text(stream.read(), os.fspath(path), root, netlist, inside)


class Circuit:

    def __init__(self, netlist):
        self.netlist = netlist
        self.placed = []
        self.instances = {}
        self.place(netlist.top, "", "", {}, 0)

    def place(self, elements, block, parent, ports, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nested too deep at {parent}")
        for element in elements:
            nodes = [self.node_name(net, parent, ports) for net in element.nets]
            placed = Placed(element, block, parent, nodes)
            subckt = self.netlist.subckts.get(element.model) if element.kind == "instance" else None
            if subckt is None:
                self.placed.append(placed)
                continue

            # descend into a block of the netlists
            if len(subckt.ports) != len(element.nets):
                raise NetlistError(f"{placed.path}: {len(element.nets)} nets for "
                                   f"{len(subckt.ports)} ports of {subckt.name}")
            inner = dict(zip(subckt.ports, nodes))
            self.instances[placed.path] = (subckt.name, inner)
            self.place(subckt.elements, subckt.name, placed.path, inner, depth + 1)

    @staticmethod
    def node_name(net, parent, ports):
        if net in GROUNDS:
            return "0"
        if net in ports:
            return ports[net]
        return f"{parent}.{net}" if parent else net

    def instance(self, block):
        paths = [path for path, (name, _) in self.instances.items() if name == block]
        if len(paths) != 1:
            raise NetlistError(f"block {block} is placed {len(paths)} times, not once")
        return paths[0]

    def node(self, block, net):
        path = self.instance(block)
        ports = self.instances[path][1]
        if net in ports:
            return ports[net]
        if not any(net in element.nets for element in self.netlist.subckts[block].elements):
            raise NetlistError(f"block {block} has no net {net}")
        return f"{path}.{net}"

    def units(self, block, label, drain, gate, source):
        # a unit matches by its gate and by its drain and source in either order
        self.instance(block)
        found = []
        for placed in self.placed:
            nets = placed.element.nets
            if (placed.block == block and placed.element.kind == "mos" and nets[1] == gate
                    and {nets[0], nets[2]} == {drain, source}):
                found.append(Unit(label, placed, nets[0] == source and drain != source))
        if not found:
            raise NetlistError(f"{block}: no device {label} with drain {drain}, gate {gate}, "
                               f"source {source}")
        return found

    def capacitors(self, nodes):
        return [placed for placed in self.placed
                if placed.element.kind == "cap" and set(placed.nodes) & set(nodes)]


def capacitance_sums(capacitors, first, second, values=None):
    # grounded totals of two nodes and the capacitance bridging them
    grounded = {first: 0.0, second: 0.0}
    bridge = 0.0
    for placed in capacitors:
        value = values[placed.path] if values is not None else placed.element.value
        ends = set(placed.nodes)
        if ends == {first, second}:
            bridge += value
        elif len(ends) == 2:
            for node in ends & {first, second}:
                grounded[node] += value
    return grounded[first], grounded[second], bridge


def total(units, quantity):
    # one ngspice expression summing a quantity over units
    return "(" + " + ".join(unit.probe(quantity) for unit in units) + ")"
