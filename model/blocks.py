"""Small-signal admittance of every instance of the filter, each simulated alone at the corner.

Every instance is copied into a block deck on signal nodes of its own, each held at its DC level
by a voltage source, and the k-th run excites the k-th node of every copy at once.
"""

import os
import re

import numpy as np

from measure.reader import MeasureError, read_table

from model import netlist, spice

SWEEP = "dec 40 1 20meg"
CODES = range(8)
# gain of the dc servos of the regulated nodes in V/A, bounded to a span about their level so that
# the solver cannot carry them far outside the supplies; read_dc fails a deck whose servos ended
# with current left in their nodes
SERVO_GAIN = 1e8
SERVO_SPAN = 0.2
LEFT_CURRENT = 20e-9


def copy_name(instance, node):
    return f"{instance.name}_{node}"


def source_name(instance, node):
    return f"vp_{instance.name}_{node}"


def shift_name(instance, node):
    return f"dv_{instance.name}_{node}"


class Layout:
    """Instances of the filter, the nodes that carry signal and the DC level of each."""

    def __init__(self):
        self.core = netlist.core_instances()
        self.fixture, self.senses = netlist.fixture_instances()
        self.held = netlist.held_nodes(self.core)
        self.levels = netlist.levels(self.core, self.held)
        self.ports = {}
        for instance in self.core + self.fixture:
            self.ports[instance.name] = netlist.signal_ports(instance, self.held)
        self.signal = [instance for instance in self.core + self.fixture if self.ports[instance.name]]
        self.background = [instance for instance in self.core if not self.ports[instance.name]]
        bias = [instance for instance in self.core if instance.kind == "bias"]
        if len(bias) != 1:
            raise MeasureError(f"the core holds {len(bias)} bias cells, the model expects one")
        self.nodes = sorted({node for instance in self.signal for node in self.ports[instance.name]})
        for node in netlist.INPUTS + netlist.OUTPUTS:
            if node not in self.nodes:
                raise MeasureError(f"no instance drives or loads {node}")

        # held nodes that the bias cell, the dummy load or the code lines drive and that several
        # copies share are buffered, so that no copy's test current reaches another through them
        driven = {node for instance in self.background for node in instance.nodes}
        driven |= {node for instance in self.core if instance.kind == "daca"
                   for node, port in zip(instance.nodes, netlist.PORTS["daca"]) if port in ("b0", "b1", "b2")}
        users = {}
        for instance in self.signal:
            for node in set(instance.nodes) - set(self.ports[instance.name]):
                users.setdefault(node, set()).add(instance.name)
        self.buffered = sorted(node for node, names in users.items()
                               if node in self.held and node in driven and node not in netlist.SUPPLIES
                               and len(names) > 1)
        if "vcm" not in self.buffered:
            self.buffered.append("vcm")

    def level(self, node):
        level = self.levels.get(node, "vcm" if node in netlist.INPUTS else "half")
        return held_name(level) if level in self.buffered else level

    def buffers(self):
        return "\n".join(f"e_{node} {held_name(node)} 0 {node} 0 1" for node in self.buffered)


def held_name(node):
    return f"{node}_held"


def guesses(layout, copies):
    """The filter's starting guesses for the inner nodes of the copies and for the background nodes.

    benches/start.sp is written by scripts/guesses.py for the whole filter as xdut.xcore; the same
    cells here start from the same points, which spares the solver most of its gmin stepping.
    """
    path = os.path.join(netlist.ROOT, "benches", "start.sp")
    names = {instance.name for instance in copies + layout.background}
    background = {node for instance in layout.background for node in instance.nodes} - set(netlist.SUPPLIES)
    lines = []
    values = {"half": "{vdd/2}", "0": "0"}
    for line in netlist.logical_lines(path):
        match = re.match(r"\.nodeset v\(xdut\.xcore\.([\w.]+)\)=(.*)$", line)
        if not match:
            continue
        node, value = match.groups()
        owner = node.split(".")[0]
        if ("." in node and owner in names) or node in background:
            lines.append(f".nodeset v({node})={value}")
            values[node] = value

    # the copies' own nodes start at their levels, the daca servos at the sinks' bias line
    for instance in copies:
        for node in layout.ports[instance.name]:
            level = layout.levels.get(node, "vcm")
            if level not in values:
                continue
            names = [copy_name(instance, node)]
            if node in netlist.regulated(instance):
                names += [copy_name(instance, node + "_set"), copy_name(instance, node + "_dc")]
            lines += [f".nodeset v({name})={values[level]}" for name in names]
    return "\n".join(lines)


def supplies():
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vground vss 0 0",
        "vhalf half 0 {vdd/2}",
        "iref vdd iref 10u",
        "rref vdd iref 10meg",
    ])


def copy_lines(layout, instance):
    mapping = {node: held_name(node) for node in instance.nodes if node in layout.buffered}
    mapping.update({node: copy_name(instance, node) for node in layout.ports[instance.name]})
    lines = []
    if instance.kind == "daca":
        # the removal sinks' gate takes the sinks' bias line. a servo that nulled the outputs' dc
        # current put it within 0.5 mV of vbn at slow_cold and fast_hot, and it sent the solver
        # through gmin stepping or, unbounded, to a false operating point at slow_cold code 4
        control = instance.nodes[netlist.PORTS["daca"].index("vcmc")]
        mapping[control] = held_name("vbn")
    lines.append(instance.text(mapping))
    for node in layout.ports[instance.name]:
        level = layout.level(node)
        if node in netlist.regulated(instance):
            # a node that the cell regulates finds its own level: a dc servo, filtered at 0.16 uHz,
            # moves the source until the cell takes no current there
            setpoint = copy_name(instance, node + "_set")
            level = copy_name(instance, node + "_dc")
            lines += [
                f"bset_{instance.name}_{node} {setpoint} 0 v = v({layout.level(node)}) "
                f"+ {SERVO_SPAN:g}*tanh({SERVO_GAIN / SERVO_SPAN:g}*i({source_name(instance, node)}))",
                f"rset_{instance.name}_{node} {setpoint} {level} 1meg",
                f"cset_{instance.name}_{node} {level} 0 1",
            ]
        lines.append(f"{source_name(instance, node)} {copy_name(instance, node)} {level} dc 0 ac 0")
    return lines


def control(layout, copies, runs, prefix, loop_codes):
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]
    sources = [(instance, node) for instance in copies for node in layout.ports[instance.name]]
    vectors = " ".join(f"i({source_name(instance, node)})" for instance, node in sources)
    dc_name = f"{prefix}{{$k}}_dc.txt" if loop_codes else f"{prefix}_dc.txt"
    shift_vectors = " ".join(shift_name(instance, node) for instance, node in sources)
    body = ["op"]
    for instance, node in sources:
        level = layout.level(node)
        reference = "" if level == "0" else f" - v({level})"
        body.append(f"let {shift_name(instance, node)} = v({copy_name(instance, node)}){reference}")
    body.append(f"print {vectors} {shift_vectors} > {dc_name}")
    for run in range(runs):
        for instance in copies:
            ports = layout.ports[instance.name]
            if run < len(ports):
                body.append(f"alter {source_name(instance, ports[run])} acmag=1")
        body.append(f"ac {SWEEP}")
        name = f"{prefix}{{$k}}_port{run}.data" if loop_codes else f"{prefix}_port{run}.data"
        body.append(f"wrdata {name} {vectors}")
        for instance in copies:
            ports = layout.ports[instance.name]
            if run < len(ports):
                body.append(f"alter {source_name(instance, ports[run])} acmag=0")
    if loop_codes:
        lines.append(f"foreach k {' '.join(str(code) for code in loop_codes)}")
        lines += ["alterparam code=$k", "reset"] + body + ["end"]
    else:
        lines += body
    lines.append(".endc")
    return "\n".join(lines)


def block_decks(layout, corner, folder, code_groups=((0, 1, 2, 3), (4, 5, 6, 7))):
    """(folder, deck text) of the code-independent blocks and of the dacas per group of codes."""
    background = "\n".join(instance.text() for instance in layout.background)
    fixed = [instance for instance in layout.signal if instance.kind != "daca"]
    dacas = [instance for instance in layout.signal if instance.kind == "daca"]
    jobs = []

    body = [supplies(), ".param code=0", "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", background,
            layout.buffers()]
    for instance in fixed:
        body += copy_lines(layout, instance)
    body.append(guesses(layout, fixed))
    runs = max(len(layout.ports[instance.name]) for instance in fixed)
    body.append(control(layout, fixed, runs, "fixed", None))
    jobs.append((os.path.join(folder, "blocks"), spice.deck("model blocks: followers, cmfb, passives", corner,
                                                            "\n".join(body))))

    for group in code_groups:
        body = [supplies(), f".include {os.path.join(netlist.ROOT, 'benches', 'codes.sp')}", background,
                layout.buffers()]
        for instance in dacas:
            body += copy_lines(layout, instance)
        body.append(guesses(layout, dacas))
        runs = max(len(layout.ports[instance.name]) for instance in dacas)
        body.append(control(layout, dacas, runs, "daca_code", group))
        name = "dacas_" + "".join(str(code) for code in group)
        jobs.append((os.path.join(folder, name), spice.deck(f"model blocks: dacas at codes {group}", corner,
                                                            "\n".join(body))))
    return jobs


def read_admittances(layout, copies, folder, prefix):
    """{instance name: (frequency, Y[f, port, port])}; Y[:, a, b] is the current into node a
    of the instance for 1 V at node b."""
    runs = max(len(layout.ports[instance.name]) for instance in copies)
    tables = []
    for run in range(runs):
        names = [f"i({source_name(instance, node)})" for instance in copies for node in layout.ports[instance.name]]
        tables.append(read_table(folder, f"{prefix}_port{run}.data", "frequency", complex_vectors=names))
    frequency = tables[0]["frequency"]
    for table in tables[1:]:
        if len(table["frequency"]) != len(frequency) or np.any(table["frequency"] != frequency):
            raise MeasureError(f"{folder}: the runs of {prefix} have different sweeps")
    result = {}
    for instance in copies:
        ports = layout.ports[instance.name]
        matrix = np.zeros((len(frequency), len(ports), len(ports)), dtype=complex)
        for column in range(len(ports)):
            for row, node in enumerate(ports):
                # the source's current flows out of the node, so the instance takes its negative
                matrix[:, row, column] = -tables[column][f"i({source_name(instance, node)})"]
        result[instance.name] = (frequency, matrix)
    return result


def read_dc(layout, copies, folder, prefix):
    """{instance name: (current out of each signal node of the instance, its voltage above the level)}."""
    path = os.path.join(folder, f"{prefix}_dc.txt")
    values = {}
    try:
        with open(path) as text:
            for line in text:
                words = line.split()
                if len(words) == 3 and words[1] == "=":
                    try:
                        values[words[0].lower()] = float(words[2])
                    except ValueError:
                        raise MeasureError(f"{path}: not a number in '{line.strip()}'")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    result = {}
    for instance in copies:
        currents = []
        shifts = []
        for node in layout.ports[instance.name]:
            for name, found in ((f"i({source_name(instance, node)})", currents), (shift_name(instance, node), shifts)):
                if name not in values:
                    raise MeasureError(f"{path} has no {name}")
                found.append(values[name])
        result[instance.name] = (np.array(currents), np.array(shifts))
        servoed = netlist.regulated(instance)
        for node, current in zip(layout.ports[instance.name], currents):
            if node in servoed and abs(current) > LEFT_CURRENT:
                raise MeasureError(f"{path}: {current:.3g} A left in {instance.name} at {node}, "
                                   "its servo did not settle")
    return result


def noise_deck(layout, corner, folder, code, weights, frequencies):
    """(folder, deck) of every copy at CODE, with .noise of the weighted sum of the port currents.

    weights: {(instance name, node): complex transfer to the differential LP current} at each
    frequency. The real and imaginary parts run apart; their noise powers add, since the port
    currents of one block are taken as correlated in phase, and blocks are independent.
    """
    background = "\n".join(instance.text() for instance in layout.background)
    body = [supplies(), f".include {os.path.join(netlist.ROOT, 'benches', 'codes.sp')}",
            f".param code={code}", background, layout.buffers()]
    sources = []
    for instance in layout.signal:
        body += copy_lines(layout, instance)
        sources += [(instance, node) for node in layout.ports[instance.name]]

    body.append(guesses(layout, layout.signal))

    # each weight is a dc source, so that the product below is linear in the port current
    terms = []
    for number, (instance, node) in enumerate(sources):
        body.append(f"vw{number} w{number} 0 dc 0")
        terms.append(f"v(w{number})*i({source_name(instance, node)})")
    body.append("bweighted weighted 0 v = " + " + ".join(terms))
    # .noise needs an input source with an ac value; this one drives nothing
    body.append("vnoiseref noiseref 0 dc 0 ac 1")

    control = [".control"]
    for point, frequency in enumerate(frequencies):
        for part, take in ((0, np.real), (1, np.imag)):
            for number, (instance, node) in enumerate(sources):
                control.append(f"alter vw{number} dc = {take(weights[point][(instance.name, node)]):.9e}")
            control.append(f"noise v(weighted) vnoiseref lin 1 {frequency:.6e} {frequency:.6e}")
            control.append(f'echo "noise_point {point} {part} $&onoise_spectrum" >> noise_points.txt')
            control.append("destroy all")
    control.append(".endc")
    body.append("\n".join(control))
    place = os.path.join(folder, f"noise_code{code}")
    if os.path.exists(os.path.join(place, "noise_points.txt")):
        os.remove(os.path.join(place, "noise_points.txt"))
    return place, spice.deck(f"model blocks: noise at code {code}", corner, "\n".join(body))


def read_noise(folder, points):
    """Noise power density of the weighted sum at each point, in A^2/Hz."""
    path = os.path.join(folder, "noise_points.txt")
    found = {}
    try:
        with open(path, errors="replace") as log:
            for line in log:
                words = line.split()
                if len(words) == 4 and words[0] == "noise_point":
                    try:
                        found[(int(words[1]), int(words[2]))] = float(words[3])
                    except ValueError:
                        raise MeasureError(f"{path}: not a number in '{line.strip()}'")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    result = []
    for point in range(points):
        if (point, 0) not in found or (point, 1) not in found:
            raise MeasureError(f"{path} has no noise at point {point}")
        result.append(found[(point, 0)] ** 2 + found[(point, 1)] ** 2)
    return np.array(result)
