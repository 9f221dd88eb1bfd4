"""Write the filter benches' starting guesses from supply-ramp transients and operating points.

For each corner that the configuration's rows run at (tt, slow_cold, fast_hot,
and fast_hot at 1.08 V) benches/ramp.sp ramps the supply with the reference on
at every code and keeps the last point, and an operating point is solved from
it, with the drawn cells extracted as signoff simulates them. (A point solved
from the neighbouring code's point needed gmin stepping and at times fell back
to a transient, since the code lines differ.) Every node of the core gets a .nodeset that picks its
settled value by the process (the kit's NMOS oxide factor, which the corner
libraries set), by the code and, between the two fast_hot supplies, by vdd, so
that a run at any of those corners and codes starts at its own settled point and
the solver needs no continuation. The nodes that the code drives (the DACA
switches' gates) get none: benches/codes.sp gives the code lines their values,
and the switches follow them. The guesses only start the solver: a sample
under mismatch still solves its own circuit. Nodes inside kit models get none;
a deck simulating a cell from its schematic warns of, and ignores, the guesses
for the extracted cell's inner nodes.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (name, process, vdd, temp): every corner and supply that a row of signoff/denbi.toml runs at
CORNERS = [("tt", "tt", 1.2, 27), ("slow_cold", "ss", 1.08, -40), ("fast_hot", "ff", 1.32, 85),
           ("fast_hot_1.08", "ff", 1.08, 85)]
CODES = list(range(8))
PREFIX = "xdut.xcore."
# the drawn cells, simulated extracted as signoff does (build/extracted, from signoff extract)
EXTRACTED = "daca"
# the kit's corner libraries set this NMOS oxide factor to 1.04 at ss, 0.96 at ff and 1.00 at tt
PROCESS_PARAM = "sg13g2_lv_nmos_toxo"
# values that differ by less than this between codes share one guess
SAME_V = 0.0005
# nodes that move by more than this between codes are set by the code lines (the DACA switches' gates)
# and get no guess: benches/codes.sp sets the code lines themselves, so a circuit whose switches
# decode the code otherwise (a planted wiring slip) is not started at the wrong switch states
CODE_DRIVEN_V = 0.3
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


def last_point(path):
    """{node: voltage} at the last point of an ascii raw file."""
    names, points = read_raw(path)
    return voltages(names, points[-1])


def simulate(text, corner, folder):
    """Write the deck text into folder and run it at the corner through scripts/run, drawn cells extracted."""
    _, process, vdd, temp = corner
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as copy:
        copy.write(text)
    subprocess.run([os.path.join(ROOT, "scripts", "run"), deck, folder, process, str(vdd), str(temp)],
                   check=True, cwd=ROOT, env=dict(os.environ, EXTRACTED=EXTRACTED))


def ramp(corner, code, folder, reuse=False):
    """Last point of a supply ramp at this corner and code."""
    raw = os.path.join(folder, "ramp_end.raw")
    if not (reuse and os.path.exists(raw)):
        with open(os.path.join(ROOT, "benches", "ramp.sp")) as source:
            text = source.read().replace(".param supply_start=0", f".param supply_start=0 code={code}")
        simulate(text, corner, folder)
    return last_point(raw)


def operating_point(corner, code, start, folder):
    """Operating point at this corner and code, solved from the node voltages in start."""
    with open(os.path.join(ROOT, "benches", "ramp.sp")) as source:
        head = source.read().split(".control", 1)[0]
    head = head.replace(".param supply_start=0", f".param supply_start=1 code={code}")
    nodesets = "".join(f".nodeset v({node})={value:.6f}\n" for node, value in start.items()
                       if node.startswith(PREFIX) and not kit_internal(node))
    simulate(head + nodesets + ".control\nset filetype=ascii\nop\nwrite op.raw\n.endc\n.end\n", corner, folder)
    with open(os.path.join(folder, "run.log")) as log:
        if "Transient op" in log.read():
            sys.exit(f"guesses: the operating point in {folder} fell back to a transient")
    return single_point(os.path.join(folder, "op.raw"))


def single_point(path):
    """{node: voltage} of an ascii raw file of one point, as 'write' leaves it after 'op'."""
    names, points = read_raw(path)
    if len(points) != 1:
        sys.exit(f"guesses: {path} holds {len(points)} points, not one")
    return voltages(names, points[0])


def kit_internal(name):
    """True for a node inside a kit model (its parts start with nsg13 or nr below the instance)."""
    parts = name.split(".")
    return any(part.startswith(("nsg13", "nr")) for part in parts[1:])


def select(values):
    """A numparam expression that picks one of the eight code values by the deck's code."""
    if max(values) - min(values) < SAME_V:
        return f"{sum(values) / len(values):.4f}"
    text = f"{values[-1]:.4f}"
    for code in range(len(values) - 2, -1, -1):
        text = f"(code<{code + 0.5}?{values[code]:.4f}:{text})"
    return text


def guess(node, points):
    """The .nodeset expression of one node: by process, then code, with the fast_hot supply slope."""
    def at(corner, code):
        return points[(corner, code)][PREFIX + node]
    slope = [(at("fast_hot", code) - at("fast_hot_1.08", code)) / (1.32 - 1.08) for code in CODES]
    tt = select([at("tt", code) for code in CODES])
    ss = select([at("slow_cold", code) for code in CODES])
    ff = select([at("fast_hot_1.08", code) for code in CODES])
    per_volt = select(slope)
    return (f"{PROCESS_PARAM}>1.03?({ss})+({per_volt})*(vdd-1.08):"
            f"({PROCESS_PARAM}<0.97?({ff})+({per_volt})*(vdd-1.08):({tt})+({per_volt})*(vdd-1.2))")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "guesses"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the ramps already in the build folder")
    arguments = parser.parse_args()

    subprocess.run(["signoff", "extract", "signoff/denbi.toml", EXTRACTED], check=True, cwd=ROOT)
    runs = [(corner, code) for corner in CORNERS for code in CODES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        ends = pool.map(lambda job: ramp(*job, os.path.join(
            arguments.build, f"{job[0][0]}_code{job[1]}"), arguments.reuse), runs)
        solved = pool.map(lambda job, end: operating_point(*job, end, os.path.join(
            arguments.build, f"{job[0][0]}_op{job[1]}")), runs, list(ends))
        points = {(corner[0], code): point for (corner, code), point in zip(runs, solved)}

    def code_spread(node, corner):
        values = [points[(corner[0], code)][PREFIX + node] for code in CODES]
        return max(values) - min(values)

    common = set.intersection(*(set(point) for point in points.values()))
    nodes = sorted(name[len(PREFIX):] for name in common if name.startswith(PREFIX) and not kit_internal(name))
    driven = {node for node in nodes if max(code_spread(node, corner) for corner in CORNERS) > CODE_DRIVEN_V}
    nodes = [node for node in nodes if node not in driven]
    for path, prefix in TARGETS.items():
        lines = [f"* starting guesses for the core as {prefix or 'the top level'}, generated by scripts/guesses.py "
                 "(do not edit) from operating points at tt, slow_cold, fast_hot and fast_hot at 1.08 V, codes 0 to 7;",
                 "* regenerate after a change to a cell or to the core"]
        for node in nodes:
            lines.append(f".nodeset v({prefix}{node})={{{guess(node, points)}}}")
        with open(os.path.join(ROOT, path), "w") as output:
            output.write("\n".join(lines) + "\n")
    print(f"guesses: {len(nodes)} core nodes at {len(runs)} operating points ({len(driven)} nodes that the code "
          f"drives left out), written to {', '.join(TARGETS)}")


if __name__ == "__main__":
    main()
