"""Instances of the filter's core and of the ac bench's fixture, read from their SPICE files."""

import os
import re

from measure.reader import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "spice", "denbi_core.sp")
TOP = os.path.join(ROOT, "spice", "denbi.sp")
FIXTURE = os.path.join(ROOT, "benches", "fixture.sp")

CELLS = ("mocf", "mocf_inner", "daca", "cmfb", "bias")
DEVICES = ("rhigh", "rppd", "cap_cmim", "cparasitic", "sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("vdd", "vss", "0", "half")
OUTPUTS = ("lpp", "lpn", "bpp", "bpn", "hpp", "hpn")
INPUTS = ("inp", "inn")
# the halves' signals cancel on the spare outputs' dummy load
SPARES = ("spare",)

# ports of a cell that carry no small signal of the differential filter
HELD_PORTS = {
    "daca": ("b0", "b1", "b2", "vcm", "vcmc", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"),
    "cmfb": ("vcm", "vcmc", "vi", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss", "vic"),
    "mocf": ("vcm", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"),
    "mocf_inner": ("vcm", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"),
}
PORTS = {
    "daca": ("inp", "inn", "sp", "sn", "outp", "outn", "b0", "b1", "b2", "vcm", "vcmc",
             "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"),
    "cmfb": ("inp", "inn", "vcm", "vcmc", "vi", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss", "vic"),
    "mocf": ("x", "xs", "o1", "o2", "o3", "o4", "vcm", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"),
    "mocf_inner": ("x", "xs", "o1", "o2", "o3", "o4", "vcm", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"),
    "bias": ("iref", "vcm", "vbn", "vbnc", "vbp", "vbpc", "vrz", "vdd", "vss"),
}


# a node on a sense pin is held by the cell's own regulating amplifier
SENSE_PORTS = {"mocf": ("xs",), "mocf_inner": ("xs",), "daca": ("sp", "sn")}


def regulated(instance):
    """Nodes that the instance's own loop holds, where it takes no dc current in the filter."""
    return [node for node, port in zip(instance.nodes, PORTS.get(instance.kind, ()))
            if port in SENSE_PORTS.get(instance.kind, ())]


class Instance:
    def __init__(self, name, nodes, kind, parameters, line):
        self.name = name
        self.nodes = nodes
        self.kind = kind
        self.parameters = parameters
        self.line = line

    def renamed(self, mapping):
        nodes = [mapping.get(node, node) for node in self.nodes]
        return Instance(self.name, nodes, self.kind, self.parameters, self.line)

    def text(self, mapping=None):
        mapping = mapping or {}
        words = [self.name] + [mapping.get(node, node) for node in self.nodes]
        if self.kind:
            words.append(self.kind)
        words += self.parameters
        return " ".join(words)


def logical_lines(path):
    try:
        with open(path) as source:
            raw = source.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s;.*$", "", stripped)
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line before any element")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_element(line, path):
    words = line.split()
    name = words[0].lower()
    letter = name[0]
    if letter == "x":
        nodes = []
        rest = words[1:]
        while rest and "=" not in rest[0]:
            nodes.append(rest.pop(0).lower())
        if len(nodes) < 2:
            raise MeasureError(f"{path}: instance {name} has no cell name")
        kind = nodes.pop()
        return Instance(name, nodes, kind, rest, line)
    if letter in "rcvi":
        if len(words) < 4:
            raise MeasureError(f"{path}: element {name} has fewer than two nodes and a value")
        return Instance(name, [words[1].lower(), words[2].lower()], "", words[3:], line)
    raise MeasureError(f"{path}: element {name} is of a kind that the model does not read")


def instances(path):
    found = []
    for line in logical_lines(path):
        if line.startswith("."):
            continue
        found.append(parse_element(line, path))
    if not found:
        raise MeasureError(f"{path} holds no instances")
    return found


def core_ties():
    """Map the core's ports onto the nodes that the top level ties them to."""
    ports = None
    tie = None
    subcircuit = None
    for line in logical_lines(TOP):
        words = line.lower().split()
        if words[0] == ".subckt":
            subcircuit = words[1]
            if words[1] == "denbi_core":
                ports = words[2:]
        elif words[0] == ".ends":
            subcircuit = None
        elif subcircuit == "denbi" and words[-1] == "denbi_core":
            tie = words[1:-1]
    if ports is None or tie is None:
        raise MeasureError(f"{TOP} has no denbi_core subcircuit or no instance of it in denbi")
    if len(ports) != len(tie):
        raise MeasureError(f"{TOP}: denbi_core has {len(ports)} ports and its instance {len(tie)} nodes")
    return dict(zip(ports, tie))


def core_instances():
    ties = core_ties()
    result = []
    for instance in instances(CORE):
        if instance.kind not in CELLS + DEVICES:
            raise MeasureError(f"{CORE}: instance {instance.name} of {instance.kind} is not a known cell or device")
        if instance.kind in PORTS and len(instance.nodes) != len(PORTS[instance.kind]):
            raise MeasureError(f"{CORE}: instance {instance.name} has {len(instance.nodes)} nodes, "
                               f"{instance.kind} has {len(PORTS[instance.kind])} ports")
        result.append(instance.renamed(ties))
    return result


def fixture_instances():
    """The source impedance and the loads of the ac bench, with the zero-volt senses as aliases."""
    loads = []
    senses = {}
    for instance in instances(FIXTURE):
        first = instance.name[0]
        if first == "v" and instance.parameters == ["0"]:
            senses[instance.name] = instance.nodes
        elif first in "rc" or instance.kind in DEVICES:
            loads.append(instance)
    aliases = {plus: minus for plus, minus in senses.values()}
    kept = []
    for instance in loads:
        nodes = [aliases.get(node, node) for node in instance.nodes]
        if any(node in INPUTS + OUTPUTS for node in nodes):
            kept.append(Instance(instance.name, nodes, instance.kind, instance.parameters, instance.line))
    for output in OUTPUTS:
        if output not in aliases.values():
            raise MeasureError(f"{FIXTURE} has no current sense into {output}")
    return kept, senses


def signal_ports(instance, held):
    """Unique nodes of an instance that carry signal, in the order of its terminals."""
    if instance.kind in HELD_PORTS:
        skipped = {node for node, port in zip(instance.nodes, PORTS[instance.kind])
                   if port in HELD_PORTS[instance.kind]}
    else:
        skipped = set()
    ports = []
    for node in instance.nodes:
        if node in held or node in skipped or node in ports:
            continue
        ports.append(node)
    return ports


def held_nodes(core):
    """Nodes that the model takes as small-signal ground: supplies, bias lines, code lines,
    the common-mode loops and the spare outputs' load."""
    held = set(SUPPLIES) | set(SPARES)
    for instance in core:
        if instance.kind == "bias":
            held.update(instance.nodes)
        elif instance.kind in HELD_PORTS:
            for node, port in zip(instance.nodes, PORTS[instance.kind]):
                if port in HELD_PORTS[instance.kind]:
                    held.add(node)
    return held


def levels(core, held):
    """DC level of every signal node, as the name of the bench node that holds it."""
    result = {}
    for instance in core:
        for node in instance.nodes:
            if node in held or node in result:
                continue
            if node in OUTPUTS:
                result[node] = "half"
            elif _channel_to_ground(core, node):
                result[node] = "0"
            else:
                result[node] = "vcm"
    return result


def _channel_to_ground(core, node):
    # the phase-lead devices: a triode channel from the node to vss carries no dc current
    for instance in core:
        if instance.kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, _, source, _ = instance.nodes
            if {drain, source} == {node, "vss"}:
                return True
    return False
