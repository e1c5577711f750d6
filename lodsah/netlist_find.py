# SPICE netlist device finder

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND_NETS = {"0", "gnd"}

# fixed node counts of the primitive elements
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "w": 2,
               "f": 2, "h": 2, "e": 4, "g": 4, "s": 4, "t": 4, "o": 4, "m": 4,
               "j": 3, "z": 3, "q": 3, "u": 3, "y": 2, "p": 2, "k": 0}

# dot commands that say nothing about connectivity
IGNORED_COMMANDS = {
    ".param", ".model", ".option", ".options", ".temp", ".save", ".probe", ".print",
    ".plot", ".meas", ".measure", ".tran", ".ac", ".dc", ".op", ".noise", ".tf",
    ".pz", ".sens", ".disto", ".four", ".ic", ".nodeset", ".func", ".csparam",
    ".width", ".title", ".data", ".enddata", ".step", ".spiceinit", ".lib", ".endl",
}

PARAMETER = re.compile(r"^[a-z_][a-z0-9_]*=")
BEHAVIOURAL = re.compile(r"^(value|vol|cur|table|laplace|poly|freq)\b")


class NetlistError(ValueError):
    """A netlist line that cannot be read."""


class DeviceNotFound(LookupError):
    """No device, or more devices than allowed, matched a query."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: str
    origin: str

    @property
    def letter(self):
        return self.name[0]

    def text(self, nodes=None, model=None):
        """Element line, optionally with other nodes or another model."""
        fields = [self.name, *(nodes if nodes is not None else self.nodes)]
        if model is not None or self.model:
            fields.append(model if model is not None else self.model)
        if self.rest:
            fields.append(self.rest)
        return " ".join(fields)


@dataclass
class Subcircuit:
    name: str
    ports: list
    rest: str
    origin: str
    lines: list = field(default_factory=list)
    elements: dict = field(default_factory=dict)

    def copy_text(self, name, replacements):
        """Definition under a new name, with some element lines replaced."""
        header = " ".join([".subckt", name, *self.ports] + ([self.rest] if self.rest else []))
        body = [replacements.get(index, line) for index, line in enumerate(self.lines)]
        return "\n".join([header, *body, f".ends {name}"]) + "\n"


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    top: "Subcircuit" = None
    global_nets: set = field(default_factory=lambda: set(GROUND_NETS))
    files: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    element: Element
    cell: str
    instance: str
    nets: list
    chain: list

    @property
    def model(self):
        return self.element.model

    @property
    def is_mos(self):
        return len(self.nets) >= 4 and self.element.letter in "mx" and self._kind() is not None

    @property
    def polarity(self):
        if not self.is_mos:
            raise DeviceNotFound(f"{self.path} is not a MOS device")
        return self._kind()

    def _kind(self):
        if "nfet" in self.model or "nmos" in self.model:
            return "n"
        if "pfet" in self.model or "pmos" in self.model:
            return "p"
        return None

    @property
    def drain(self):
        return self._terminal(0)

    @property
    def gate(self):
        return self._terminal(1)

    @property
    def source(self):
        return self._terminal(2)

    @property
    def bulk(self):
        return self._terminal(3)

    @property
    def channel(self):
        return {self.drain, self.source}

    def other_channel(self, net):
        """Channel terminal across from net."""
        if net == self.drain:
            return self.source
        if net == self.source:
            return self.drain
        raise DeviceNotFound(f"{self.path} has no channel terminal on {net}")

    def vector(self, parameter):
        """ngspice operating-point vector of the MOS behind this device."""
        if self.element.letter == "x":
            return f"@m.{self.path}.m{self.model}[{parameter}]"
        if "." in self.path:
            return f"@m.{self.path}[{parameter}]"
        return f"@{self.path}[{parameter}]"

    def _terminal(self, index):
        if not self.is_mos:
            raise DeviceNotFound(f"{self.path} ({self.model}) is not a MOS device")
        return self.nets[index]


@dataclass
class ParallelDevice(Device):
    """Fingers of one device that an extractor wrote as separate elements."""

    fingers: list = field(default_factory=list)

    def vector(self, parameter):
        return "(" + " + ".join(finger.vector(parameter) for finger in self.fingers) + ")"


def merge_parallel(devices):
    """Devices with the fingers of each MOS merged, in the order of their first finger.

    Fingers share model, gate, bulk and both channel nets; an extractor may swap
    drain and source from one finger to the next.
    """
    groups = {}
    merged = []
    for device in devices:
        if not device.is_mos:
            merged.append(device)
            continue
        key = (device.model, device.gate, device.bulk, frozenset(device.channel))
        if key not in groups:
            groups[key] = []
            merged.append(key)
        groups[key].append(device)
    result = []
    for item in merged:
        if isinstance(item, tuple):
            fingers = groups[item]
            if len(fingers) == 1:
                result.append(fingers[0])
            else:
                first = fingers[0]
                result.append(ParallelDevice(first.path, first.element, first.cell, first.instance,
                                             first.nets, first.chain, fingers))
        else:
            result.append(item)
    return result


# Reading

def _strip_comment(line):
    for marker in (" $", "\t$", " ;", "\t;"):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    if line.startswith(("$", ";")):
        return ""
    return line.rstrip()


def _logical_lines(text, origin, title):
    """Yield (line number, text) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = _strip_comment(raw.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{origin}:{number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def _tokens(line, where):
    """Split a line on blanks, keeping braces, quotes and parentheses whole."""
    tokens, current, depth, quote = [], "", 0, None
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
        elif character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced {character!r}")
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if quote or depth:
        raise NetlistError(f"{where}: unbalanced braces, parentheses or quotes")
    if current:
        tokens.append(current)

    # join "w = 2" into "w=2"
    joined = []
    tokens = iter(tokens)
    for token in tokens:
        if token == "=" or (token.startswith("=") and joined):
            if not joined:
                raise NetlistError(f"{where}: '=' with no parameter name")
            joined[-1] += token if token != "=" else "=" + next(tokens, "")
        elif token.endswith("="):
            joined.append(token + next(tokens, ""))
        else:
            joined.append(token)
    if any(token.endswith("=") for token in joined):
        raise NetlistError(f"{where}: parameter without a value")
    return joined


def _element(line, where):
    tokens = _tokens(line, where)
    name = tokens[0].lower()
    letter = name[0]
    if letter == "x":
        bare = []
        for index, token in enumerate(tokens[1:], start=1):
            if token.lower() == "params:" or PARAMETER.match(token.lower()):
                break
            bare.append(token.lower())
        else:
            index = len(tokens)
        if len(bare) < 2:
            raise NetlistError(f"{where}: subcircuit instance {name} needs nodes and a subcircuit name")
        return Element(name, bare[:-1], bare[-1], " ".join(tokens[index:]), where)
    if letter == "a":
        text = " ".join(tokens[1:]).lower()
        nodes = re.findall(r"[^\s\[\]%]+", text)
        if len(nodes) < 2:
            raise NetlistError(f"{where}: code model instance {name} needs nodes and a model")
        return Element(name, nodes[:-1], nodes[-1], "", where)
    if letter not in NODE_COUNTS:
        raise NetlistError(f"{where}: unknown element {tokens[0]!r}")
    count = NODE_COUNTS[letter]
    if letter in "eg" and len(tokens) > 3 and BEHAVIOURAL.match(tokens[3].lower()):
        count = 2
    nodes = [token.lower() for token in tokens[1:1 + count]]
    if len(nodes) < count or any(PARAMETER.match(node) or node.startswith("{") for node in nodes):
        raise NetlistError(f"{where}: element {name} needs {count} nodes: {line!r}")
    rest = tokens[1 + count:]
    model = ""
    if letter == "m":
        if not rest or PARAMETER.match(rest[0].lower()):
            raise NetlistError(f"{where}: MOS {name} has no model")
        model, rest = rest[0].lower(), rest[1:]
    return Element(name, nodes, model, " ".join(rest), where)


def _resolve(name, including):
    path = Path(name.strip("'\""))
    if path.is_absolute():
        return path
    beside = including.parent / path
    if beside.exists():
        return beside
    return Path(os.getcwd()) / path


def parse_text(text, origin="<text>", netlist=None, title=False):
    """Add the subcircuits and top-level elements of one text to a netlist."""
    netlist = netlist if netlist is not None else Netlist()
    if netlist.top is None:
        netlist.top = Subcircuit("", [], "", origin)
    stack = [netlist.top]
    in_control = False
    skipping_library = 0
    for number, line in _logical_lines(text, origin, title):
        where = f"{origin}:{number}"
        lowered = line.lower()
        word = lowered.split()[0]

        # skip control blocks and library sections
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".lib" and len(lowered.split()) == 2:
            skipping_library += 1
            continue
        if word == ".endl":
            skipping_library = max(0, skipping_library - 1)
            continue
        if skipping_library:
            continue

        if word == ".subckt":
            fields = _tokens(line, where)
            if len(fields) < 2 or PARAMETER.match(fields[1].lower()):
                raise NetlistError(f"{where}: .subckt without a name")
            ports = []
            index = 2
            while index < len(fields) and fields[index].lower() != "params:" \
                    and not PARAMETER.match(fields[index].lower()):
                ports.append(fields[index].lower())
                index += 1
            name = fields[1].lower()
            if name in netlist.subcircuits:
                raise NetlistError(f"{where}: subcircuit {name} defined twice "
                                   f"(first at {netlist.subcircuits[name].origin})")
            subcircuit = Subcircuit(name, ports, " ".join(fields[index:]), where)
            netlist.subcircuits[name] = subcircuit
            stack.append(subcircuit)
        elif word == ".ends":
            if len(stack) == 1:
                raise NetlistError(f"{where}: .ends without .subckt")
            closing = lowered.split()[1:]
            if closing and closing[0] != stack[-1].name:
                raise NetlistError(f"{where}: .ends {closing[0]} closes {stack[-1].name}")
            stack.pop()
        elif word in (".include", ".inc"):
            fields = line.split(None, 1)
            if len(fields) < 2:
                raise NetlistError(f"{where}: .include without a file")
            read_file(_resolve(fields[1].strip(), Path(origin)), netlist)
        elif word == ".global":
            netlist.global_nets.update(node.lower() for node in lowered.split()[1:])
        elif word == ".end":
            break
        elif word.startswith("."):
            if word not in IGNORED_COMMANDS:
                raise NetlistError(f"{where}: unknown command {word}")
            stack[-1].lines.append(line)
        else:
            element = _element(line, where)
            owner = stack[-1]
            if element.name in owner.elements:
                raise NetlistError(f"{where}: {element.name} appears twice in "
                                   f"{owner.name or 'the top level'}")
            owner.elements[element.name] = (len(owner.lines), element)
            owner.lines.append(line)
    if len(stack) > 1:
        raise NetlistError(f"{origin}: subcircuit {stack[-1].name} has no .ends")
    return netlist


def read_file(path, netlist=None, title=False):
    """Parse one file (and what it includes) into a netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from error
    netlist = netlist if netlist is not None else Netlist()
    netlist.files.append(path)
    return parse_text(text, str(path), netlist, title=title)


def read_files(paths):
    netlist = Netlist()
    for path in paths:
        read_file(path, netlist)
    return netlist


# Flattening

@dataclass
class Instance:
    path: str
    cell: str
    nets: dict
    chain: list


def flatten(netlist, top=None, prefix="", ports=None, leaves=None):
    """Return (devices, instances) below a top subcircuit, or below the top level.

    With leaves (model-name prefixes), an instance of an undefined subcircuit
    that matches none of them raises instead of counting as a device.
    """
    if top is None:
        cell = netlist.top
        nets = {}
    else:
        if top not in netlist.subcircuits:
            raise DeviceNotFound(f"subcircuit {top} is not defined")
        cell = netlist.subcircuits[top]
        outer = ports if ports is not None else cell.ports
        if len(outer) != len(cell.ports):
            raise NetlistError(f"{top} has {len(cell.ports)} ports, {len(outer)} given")
        nets = dict(zip(cell.ports, outer))
    devices, instances = [], []
    _expand(netlist, cell, prefix, nets, [], devices, instances, set(), leaves)
    return devices, instances


def _expand(netlist, cell, prefix, nets, chain, devices, instances, active, leaves):
    if cell.name in active:
        raise NetlistError(f"subcircuit {cell.name} instantiates itself")
    active = active | {cell.name}

    def net(local):
        if local in nets:
            return nets[local]
        if local in netlist.global_nets:
            return local
        return f"{prefix}.{local}" if prefix else local

    for _, element in cell.elements.values():
        path = f"{prefix}.{element.name}" if prefix else element.name
        flat = [net(node) for node in element.nodes]
        child = netlist.subcircuits.get(element.model) if element.letter == "x" else None
        if child is None:
            if element.letter == "x" and leaves is not None and not element.model.startswith(tuple(leaves)):
                raise NetlistError(f"{element.origin}: {element.name} uses {element.model}, "
                                   f"which is not defined")
            devices.append(Device(path, element, cell.name, prefix, flat, chain))
            continue
        if len(flat) != len(child.ports):
            raise NetlistError(f"{element.origin}: {element.name} gives {len(flat)} nodes "
                               f"to {child.name}, which has {len(child.ports)} ports")
        inner = dict(zip(child.ports, flat))
        link = chain + [(cell.name, element.name)]
        instances.append(Instance(path, child.name, _net_map(netlist, child, path, inner), link))
        _expand(netlist, child, path, inner, link, devices, instances, active, leaves)


def _net_map(netlist, cell, path, ports):
    """Every net named inside a cell, flattened."""
    local = set(ports)
    for _, element in cell.elements.values():
        local.update(element.nodes)
    return {name: ports.get(name, name if name in netlist.global_nets else f"{path}.{name}")
            for name in local}


# Queries

def find(devices, drain=None, gate=None, source=None, bulk=None, channel=None,
         exclude=(), mos=True):
    """Devices whose terminals sit on the given nets."""
    found = []
    for device in devices:
        if mos and not device.is_mos:
            continue
        if drain is not None and device.drain != drain:
            continue
        if gate is not None and device.gate != gate:
            continue
        if source is not None and device.source != source:
            continue
        if bulk is not None and device.bulk != bulk:
            continue
        if channel is not None and channel not in device.channel:
            continue
        if any(device is other or device.path == other for other in exclude):
            continue
        found.append(device)
    return found


def find_one(devices, what, **nets):
    """Exactly one device on the given nets, or DeviceNotFound."""
    found = find(devices, **nets)
    if len(found) != 1:
        described = ", ".join(f"{key} {value}" for key, value in nets.items() if key != "exclude")
        names = ", ".join(device.path for device in found) or "none"
        raise DeviceNotFound(f"{what}: expected one device with {described}, found {names}")
    return found[0]


def find_some(devices, what, **nets):
    """At least one device on the given nets, or DeviceNotFound."""
    found = find(devices, **nets)
    if not found:
        described = ", ".join(f"{key} {value}" for key, value in nets.items() if key != "exclude")
        raise DeviceNotFound(f"{what}: no device with {described}")
    return found
