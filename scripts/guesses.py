"""Write the filter benches' starting guesses as smooth functions of supply and temperature.

For every process corner of the kit, every supply of the range (1.08, 1.2 and
1.32 V) and every code, an operating point is solved at 27 C and carried by
continuation (two dc sweeps of the temperature) to -40 C and 85 C, with the
drawn cells extracted as signoff simulates them. The operating point at 27 C
starts from the committed guesses; where it falls back to a transient, a
supply ramp gives the starting point instead.

Each node of the core then gets one .nodeset whose value is a least-squares
fit over those points: per process corner (told by the kit's NMOS and PMOS
oxide factors, which the corner libraries set) a level for each code, plus
terms in (vdd - 1.2), (temp_c - 27), (temp_c - 27)^2 and their cross product
that all codes share. temp_c is a parameter of the guess files, 27 by
default; every deck that includes them sets it from the corner's temperature
(alterparam temp_c=$temp, then reset) before its first analysis, since a
.nodeset cannot read the temperature itself. The nodes that the code drives
(the DACA switches' gates) get no guess: benches/codes.sp sets the code lines,
and the switches follow them. Only nets that the schematic and the extracted
cells share get a guess, so that a deck runs on either view. The guesses only
start the solver: a sample under mismatch still solves its own circuit.
"""

import argparse
import itertools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.08, 1.2, 1.32]
CODES = list(range(8))
NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27.0
# temperature sweeps from 27 C, each by continuation from its neighbour
SWEEPS = {"cold": (27, -40, -16.75), "hot": (27, 85, 14.5)}
PREFIX = "xdut.xcore."
# the drawn cells, simulated extracted as signoff does (build/extracted, from signoff extract)
EXTRACTED = ["daca"]
# the kit's corner libraries set these oxide factors (NMOS, PMOS) for each process corner
OXIDE = {"tt": (1.00, 1.00), "ss": (1.04, 1.04), "ff": (0.96, 0.96), "sf": (1.02, 0.98), "fs": (0.98, 1.02)}
# values that differ by less than this between codes share one level
SAME_V = 0.0005
# nodes that move by more than this between codes are set by the code lines and get no guess
CODE_DRIVEN_V = 0.3
# a fit that misses a point by more than this is reported
FIT_WARNING_V = 0.01
# hierarchy of the core in each kind of bench
TARGETS = {
    "benches/start.sp": "xdut.xcore.",
    "benches/start_core.sp": "xdut.",
    "benches/start_top.sp": "",
}


def read_raw(path):
    """(names with their kinds, points) of an ascii raw file, each point a list of values."""
    with open(path) as raw:
        lines = raw.read().split("\n")
    start = lines.index("Variables:")
    names = []
    row = start + 1
    while not lines[row].startswith("Values:"):
        words = lines[row].split()
        if words:
            names.append((words[1], words[2]))
        row += 1
    points = []
    for line in lines[row + 1:]:
        words = line.split()
        if not words:
            continue
        if not line.startswith("\t"):
            points.append([float(words[1])])
        else:
            points[-1].append(float(words[-1]))
    if not points or len(points[-1]) != len(names):
        sys.exit(f"guesses: {path} ends with an incomplete point")
    return names, points


def voltages(names, point):
    """{node: voltage} of one point, without the ngspice names that carry a '#'."""
    return {name[2:-1]: value for (name, kind), value in zip(names, point)
            if kind == "voltage" and name.startswith("v(") and "#" not in name}


def kit_internal(name):
    """True for a node inside a kit model (its parts start with nsg13 or nr below the instance)."""
    parts = name.split(".")
    return any(part.startswith(("nsg13", "nr")) for part in parts[1:])


def simulate(text, process, vdd, folder):
    """Write the deck text into folder and run it at 27 C through scripts/run, drawn cells extracted."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as copy:
        copy.write(text)
    result = subprocess.run([os.path.join(ROOT, "scripts", "run"), deck, folder, process, str(vdd), str(NOMINAL_TEMP)],
                            cwd=ROOT, env=dict(os.environ, EXTRACTED=" ".join(EXTRACTED)))
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        fell_back = "Transient op started" in log.read()
    return result.returncode == 0 and not fell_back


def circuit(code, supply_start):
    """The filter as benches/ramp.sp holds it, before its control section."""
    with open(os.path.join(ROOT, "benches", "ramp.sp")) as source:
        head = source.read().split(".control", 1)[0]
    return head.replace(".param supply_start=0", f".param supply_start={supply_start} code={code}")


def sweep_control():
    lines = [".control", "set filetype=ascii"]
    for name, (start, stop, step) in SWEEPS.items():
        lines += [f"dc temp {start} {stop} {step}", f"write {name}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def solve(process, vdd, code, folder, reuse=False):
    """{temperature: {node: voltage}} at this process, supply and code, over the temperature sweeps."""
    if reuse and all(os.path.exists(os.path.join(folder, f"{name}.raw")) for name in SWEEPS):
        return read_sweeps(folder)
    text = circuit(code, 1) + ".include benches/start.sp\n" + sweep_control()
    if not simulate(text, process, vdd, folder):
        # a supply ramp to start from, where the committed guesses do not carry
        ramp = circuit(code, 0) + ".control\nset filetype=ascii\ntran 50n 400u 399u\nwrite ramp_end.raw\n.endc\n.end\n"
        if not simulate(ramp, process, vdd, os.path.join(folder, "ramp")):
            sys.exit(f"guesses: the supply ramp in {folder}/ramp failed")
        names, points = read_raw(os.path.join(folder, "ramp", "ramp_end.raw"))
        nodesets = "".join(f".nodeset v({node})={value:.6f}\n" for node, value in voltages(names, points[-1]).items()
                           if node.startswith(PREFIX) and not kit_internal(node))
        if not simulate(circuit(code, 1) + nodesets + sweep_control(), process, vdd, folder):
            sys.exit(f"guesses: the operating point in {folder} was not found from the supply ramp either")
    return read_sweeps(folder)


def read_sweeps(folder):
    points = {}
    for name in SWEEPS:
        names, rows = read_raw(os.path.join(folder, f"{name}.raw"))
        for row in rows:
            points[round(row[0], 3)] = voltages(names, row)
    return points


def extracted_only():
    """Core nodes inside an extracted cell that its schematic lacks, as instance.net."""
    instances = {}
    with open(os.path.join(ROOT, "spice", "denbi_core.sp")) as core:
        for line in core:
            words = line.split()
            if words and words[0].startswith("x") and words[-1] in EXTRACTED:
                instances[words[0]] = words[-1]
    names = set()
    for instance, cell in instances.items():
        schematic = subckt_nets(os.path.join(ROOT, "build", "netlist", f"{cell}.spice"), cell)
        extracted = subckt_nets(os.path.join(ROOT, "build", "extracted", f"{cell}.spice"), cell)
        names |= {f"{instance}.{net}" for net in extracted - schematic}
    return names


def subckt_nets(path, cell):
    """Every net named in the subcircuit cell of a flat netlist file, in lower case."""
    nets = set()
    inside = False
    with open(path) as netlist:
        lines = [line.rstrip("\n") for line in netlist]
    logical = []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
            nets |= set(words[2:]) if inside else set()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "rc":
            nets |= set(words[1:3])
        elif inside and words[0][0] == "m":
            nets |= set(words[1:5])
        elif inside and words[0][0] == "x":
            nets |= set([word for word in words[1:] if "=" not in word][:-1])
    return nets


def fit(node, data):
    """Per process: a level per code and the shared supply and temperature terms; the worst miss."""
    result = {}
    worst = 0.0
    for process in PROCESSES:
        rows, targets = [], []
        for (corner, vdd, code), points in data.items():
            if corner != process:
                continue
            for temp, values in points.items():
                dv, dt = vdd - NOMINAL_VDD, temp - NOMINAL_TEMP
                rows.append([1.0 if code == other else 0.0 for other in CODES] + [dv, dt, dt * dt, dv * dt])
                targets.append(values[PREFIX + node])
        matrix, targets = np.array(rows), np.array(targets)
        coefficients = np.linalg.lstsq(matrix, targets, rcond=None)[0]
        worst = max(worst, float(np.max(np.abs(matrix @ coefficients - targets))))
        result[process] = coefficients
    return result, worst


def level(levels):
    """A numparam expression that picks one of the eight code levels by the deck's code."""
    if max(levels) - min(levels) < SAME_V:
        return f"{np.mean(levels):.5f}"
    text = f"{levels[-1]:.5f}"
    for code in range(len(levels) - 2, -1, -1):
        text = f"(code<{code + 0.5}?{levels[code]:.5f}:{text})"
    return text


def expression(coefficients):
    """The .nodeset value of one node: by process corner, then code, supply and temperature."""
    def corner(values):
        dv, dt, dt2, dvdt = values[len(CODES):]
        return (f"{level(values[:len(CODES)])}+({dv:.5f})*(vdd-{NOMINAL_VDD})+({dt:.4e})*(temp_c-{NOMINAL_TEMP:g})"
                f"+({dt2:.4e})*(temp_c-{NOMINAL_TEMP:g})*(temp_c-{NOMINAL_TEMP:g})"
                f"+({dvdt:.4e})*(vdd-{NOMINAL_VDD})*(temp_c-{NOMINAL_TEMP:g})")
    nmos, pmos = "sg13g2_lv_nmos_toxo", "sg13g2_lv_pmos_toxo"
    return (f"{nmos}>1.03?{corner(coefficients['ss'])}:({nmos}<0.97?{corner(coefficients['ff'])}:"
            f"({pmos}<0.99?{corner(coefficients['sf'])}:({pmos}>1.01?{corner(coefficients['fs'])}:"
            f"{corner(coefficients['tt'])})))")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "guesses"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the sweeps already in the build folder")
    arguments = parser.parse_args()

    subprocess.run(["signoff", "extract", "signoff/denbi.toml"] + EXTRACTED, check=True, cwd=ROOT)
    runs = list(itertools.product(PROCESSES, SUPPLIES, CODES))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        solved = list(pool.map(lambda run: solve(*run, os.path.join(arguments.build, "{}_{}_code{}".format(*run)),
                                                   arguments.reuse),
                               runs))
    data = dict(zip(runs, solved))

    common = set.intersection(*(set(values) for points in solved for values in points.values()))
    nodes = sorted(name[len(PREFIX):] for name in common if name.startswith(PREFIX) and not kit_internal(name))
    own = extracted_only()
    nodes = [node for node in nodes if node not in own]
    driven = set()
    for node in nodes:
        for process, vdd in itertools.product(PROCESSES, SUPPLIES):
            levels = [data[(process, vdd, code)][NOMINAL_TEMP][PREFIX + node] for code in CODES]
            if max(levels) - min(levels) > CODE_DRIVEN_V:
                driven.add(node)
    nodes = [node for node in nodes if node not in driven]

    expressions = {}
    for node in nodes:
        coefficients, worst = fit(node, data)
        if worst > FIT_WARNING_V:
            print(f"guesses: the fit of {node} misses a point by {worst * 1e3:.1f} mV")
        expressions[node] = expression(coefficients)
    for path, prefix in TARGETS.items():
        lines = [f"* starting guesses for the core as {prefix or 'the top level'}, generated by scripts/guesses.py "
                 "(do not edit) from operating points over every process corner, 1.08 to 1.32 V and -40 to 85 C, "
                 "codes 0 to 7; regenerate after a change to a cell or to the core",
                 "* temp_c follows the corner: alterparam temp_c=$temp, then reset, before the first analysis",
                 f".param temp_c={NOMINAL_TEMP:g}"]
        lines += [f".nodeset v({prefix}{node})={{{expressions[node]}}}" for node in nodes]
        with open(os.path.join(ROOT, path), "w") as output:
            output.write("\n".join(lines) + "\n")
    print(f"guesses: {len(nodes)} core nodes from {len(runs)} operating points at 27 C and their temperature sweeps "
          f"({len(driven)} nodes that the code drives and {len(own)} nets of extracted cells alone left out), "
          f"written to {', '.join(TARGETS)}")


if __name__ == "__main__":
    main()
