# ---------------------------------------------------------------------------
# netlist.py  the capacitors and devices of the netlist that signoff supplies
# ---------------------------------------------------------------------------
"""A small SPICE reader: subcircuits, their flattening, and the capacitor array
and device groups that the model needs. Sizes are read, never assumed: a
capacitor drawn with the wrong width moves the model's gain."""
import re
from dataclasses import dataclass, field

MIM = "cap_mim"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number: 3.39, 1e-15, 25f, 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    ref: str = ""                 # subcircuit or model of an x line
    params: dict = field(default_factory=dict)
    value: str = ""               # value of an r, c, v ... line


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)


@dataclass
class Device:
    """A primitive after flattening: path from the top cell, the kit device or
    element kind, flattened nets, parameters, and the subcircuits it sits in
    as (instance, subcircuit, {port: net in the parent's scope})."""
    path: str
    ref: str
    nodes: list
    params: dict
    value: str
    lineage: tuple

    def size(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.path}: no {key}")
        return number(self.params[key])

    def multiplier(self):
        return number(self.params.get("m", "1"))

    def inside(self, subckt):
        return any(level[1] == subckt for level in self.lineage)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_params(tokens):
    words, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        else:
            words.append(token)
    return words, params


def parse(text):
    """Subcircuits by name; top-level elements under the name ''."""
    text = re.sub(r"\s*=\s*", "=", text)
    library = {"": Subckt("", [])}
    current = library[""]
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0]
        if head == ".subckt":
            if current.name:
                raise NetlistError(f".subckt {tokens[1]} inside {current.name}")
            words, params = split_params(tokens[1:])
            if not words:
                raise NetlistError(".subckt without a name")
            current = Subckt(words[0], words[1:], params)
            library[current.name] = current
        elif head == ".ends":
            if not current.name:
                raise NetlistError(".ends without .subckt")
            current = library[""]
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            words, params = split_params(tokens[1:])
            if len(words) < 2:
                raise NetlistError(f"instance without nodes: {line}")
            current.elements.append(Element(head, words[:-1], words[-1], params))
        else:
            words, params = split_params(tokens[1:])
            count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "b": 2,
                     "m": 4, "d": 2}.get(head[0], len(words) - 1)
            if len(words) < count:
                raise NetlistError(f"element with too few nodes: {line}")
            current.elements.append(Element(head, words[:count], "", params,
                                            " ".join(words[count:])))
    if current.name:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return library


def flatten(library, top):
    """Every primitive under subcircuit top, nets named from top's scope."""
    if top not in library:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(subckt, mapping, prefix, lineage, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest too deep at {prefix}")
        for element in subckt.elements:
            nodes = [mapping.get(n, n if n == "0" else prefix + n) for n in element.nodes]
            if element.ref and element.ref in library:
                child = library[element.ref]
                if len(child.ports) != len(nodes):
                    raise NetlistError(f"{prefix}{element.name}: {len(nodes)} nodes, "
                                       f"{child.name} has {len(child.ports)} ports")
                level = (element.name, child.name, dict(zip(child.ports, element.nodes)))
                walk(child, dict(zip(child.ports, nodes)), prefix + element.name + ".",
                     lineage + (level,), depth + 1)
            else:
                devices.append(Device(prefix + element.name, element.ref or element.name[0],
                                      nodes, element.params, element.value, lineage))

    cell = library[top]
    walk(cell, {port: port for port in cell.ports}, "", (), 0)
    return devices


# ---- the capacitor network ----------------------------------------------------

def mim_key(device):
    """A MIM capacitor's drawn size, the part of its line that sets its value."""
    return (device.ref, device.size("w"), device.size("l"), device.multiplier())


@dataclass
class CapNetwork:
    """Drawn MIM capacitors of one side, as lists of size keys: the units that are
    always on (on CH1's plate), those behind select k, the feedback caps (on
    CH2's plate) and the output compensation bank."""
    fixed: list
    selects: dict
    feedback: list
    bank: list

    def sizes(self):
        keys = set(self.fixed + self.feedback + self.bank)
        for units in self.selects.values():
            keys.update(units)
        return sorted(keys)

    def input_units(self, code):
        """Units selected at a gain code: unit group k is on when code >= k."""
        units = list(self.fixed)
        for k, group in self.selects.items():
            if code >= k:
                units += group
        return units


def capacitor_network(library, cell="reapia_capnet", vg="vgp", out="outp",
                      ch1="reapia_capnet_bsin", select="reapia_capnet_bssel",
                      ch2="reapia_capnet_tgfb"):
    """Classify the MIM caps on one vg node by what drives their other plate."""
    devices = flatten(library, cell)
    touching = {}
    for device in devices:
        for node in device.nodes:
            touching.setdefault(node, []).append(device)
    fixed, feedback, selects = [], [], {}
    for cap in (d for d in devices if MIM in d.ref):
        if vg not in cap.nodes[:2]:
            continue
        plate = cap.nodes[1] if cap.nodes[0] == vg else cap.nodes[0]
        drivers = [d for d in touching.get(plate, []) if d is not cap and MIM not in d.ref]
        if any(d.inside(ch2) for d in drivers):
            feedback.append(mim_key(cap))
        elif any(d.inside(ch1) for d in drivers):
            fixed.append(mim_key(cap))
        else:
            index = select_index(drivers, select)
            if index is None:
                raise NetlistError(f"{cap.path}: plate {plate} has no CH1, CH2 or select switch")
            selects.setdefault(index, []).append(mim_key(cap))
    bank = [mim_key(d) for d in devices if MIM in d.ref and out in d.nodes[:2]
            and ("vss" in d.nodes[:2] or "0" in d.nodes[:2])]
    if not fixed or not feedback:
        raise NetlistError(f"{cell}: no fixed input unit or no feedback cap on {vg}")
    return CapNetwork(fixed, dict(sorted(selects.items())), feedback, bank)


def select_index(drivers, select):
    """k of the select switch on a plate, from the name of the array port that
    drives its gate (s1 to s5)."""
    for device in drivers:
        for depth, (instance, subckt, ports) in enumerate(device.lineage):
            if subckt != select:
                continue
            gate = ports.get("on")
            match = re.fullmatch(r"s(\d+)", gate or "")
            if match:
                return int(match.group(1))
    return None


# ---- device groups of the OTA -------------------------------------------------

@dataclass
class DeviceGroup:
    """Devices of one side of a matched pair: their flattened paths, total gate
    area and the W/L of one."""
    paths: list
    area: float
    width: float
    length: float


def device_group(devices, kind, gate, terminal):
    """Devices of a kit type whose gate is on net gate and whose drain or source
    is on net terminal."""
    chosen = [d for d in devices if d.ref.endswith(kind) and len(d.nodes) >= 4
              and d.nodes[1] == gate and terminal in (d.nodes[0], d.nodes[2])]
    if not chosen:
        raise NetlistError(f"no {kind} with gate {gate} on {terminal}")
    area = sum(d.size("w") * d.size("l") * d.multiplier() for d in chosen)
    return DeviceGroup([d.path for d in chosen], area, chosen[0].size("w"), chosen[0].size("l"))


def core_nets(devices):
    """Map the core's inner net names to the names in this netlist: the drawn
    core's extraction names them xo_fa, the schematic's flattening xo.fa."""
    names = {node for d in devices for node in d.nodes}
    mapping = {}
    for net in ("fa", "fb", "ca", "cb", "ga", "gb", "sa", "sb", "da", "db", "vcp", "vcn",
                "vbc", "ns", "tail"):
        for candidate in (f"xo_{net}", f"xo.{net}"):
            if candidate in names:
                mapping[net] = candidate
                break
        else:
            raise NetlistError(f"core net {net} not found")
    return mapping


def read(path):
    try:
        with open(path) as handle:
            return parse(handle.read())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
