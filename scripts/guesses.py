"""Write the filter benches' starting guesses from supply-ramp transients.

For each of the configuration's three corners and for codes 0 and 7,
benches/ramp.sp ramps the supply with the reference on and keeps the last
point. Every node of the core that settles to within SPREAD_V at both codes
gets a .nodeset whose value is the least-squares line through its three
corner values against vdd (the decks know vdd but not the temperature), so
that a run at any of those corners starts near its own settled point. Nodes that move with the code (the code lines and the
switches' gates) get no guess, and neither do the nodes inside a cell that the configuration simulates from its layout,
because the extracted netlist names them differently.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = [("tt", 1.2, 27), ("ss", 1.08, -40), ("ff", 1.32, 85)]
CODES = [0, 7]
SPREAD_V = 0.03
PREFIX = "xdut.xcore."
# hierarchy of the core in each kind of bench
TARGETS = {
    "benches/start.sp": "xdut.xcore.",
    "benches/start_core.sp": "xdut.",
    "benches/start_top.sp": "",
}


def last_point(path):
    """{node: voltage} at the last point of an ascii raw file."""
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
    return {name[2:-1]: value for (name, kind), value in zip(names, points[-1])
            if kind == "voltage" and name.startswith("v(")}


def ramp(process, vdd, temp, code, folder, reuse=False):
    if reuse and os.path.exists(os.path.join(folder, "ramp_end.raw")):
        return last_point(os.path.join(folder, "ramp_end.raw"))
    deck = os.path.join(folder, "ramp.sp")
    with open(os.path.join(ROOT, "benches", "ramp.sp")) as source:
        text = source.read().replace(".param supply_start=0", f".param supply_start=0 code={code}")
    os.makedirs(folder, exist_ok=True)
    with open(deck, "w") as copy:
        copy.write(text)
    subprocess.run([os.path.join(ROOT, "scripts", "run"), deck, folder, process, str(vdd), str(temp)],
                   check=True, cwd=ROOT)
    return last_point(os.path.join(folder, "ramp_end.raw"))


def drawn_instances():
    """Instance names in the core of the cells that the configuration simulates from their layout."""
    with open(os.path.join(ROOT, "signoff", "denbi.toml"), "rb") as config:
        drawn = {cell["name"] for cell in tomllib.load(config).get("cell", []) if "layout" in cell}
    instances = set()
    with open(os.path.join(ROOT, "spice", "denbi_core.sp")) as core:
        for line in core:
            words = line.split()
            if words and words[0].startswith("x") and drawn & set(words[1:]):
                instances.add(words[0])
    return instances


def core_node(name, skipped=frozenset()):
    """The name inside the core, or None for a node outside it, inside a kit model or inside a drawn cell."""
    if not name.startswith(PREFIX):
        return None
    inner = name[len(PREFIX):]
    parts = inner.split(".")
    if any(part.startswith(("nsg13", "nr")) and part != parts[0] for part in parts):
        return None
    if len(parts) > 1 and parts[0] in skipped:
        return None
    return inner


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "guesses"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the ramps already in the build folder")
    arguments = parser.parse_args()

    runs = [(corner, code) for corner in CORNERS for code in CODES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda run: ramp(*run[0], run[1], os.path.join(
            arguments.build, f"{run[0][0]}_code{run[1]}"), arguments.reuse), runs))
    settled = dict(zip(runs, results))

    skipped = drawn_instances()
    nodes = sorted({core_node(name, skipped) for name in results[0]} - {None})
    design = np.array([[1, vdd] for _, vdd, _ in CORNERS])
    guesses = {}
    for node in nodes:
        values = np.array([[settled[(corner, code)][PREFIX + node] for code in CODES] for corner in CORNERS])
        if np.max(np.abs(values[:, 0] - values[:, 1])) > SPREAD_V:
            continue
        guesses[node] = np.linalg.lstsq(design, values.mean(axis=1), rcond=None)[0]

    for path, prefix in TARGETS.items():
        lines = [f"* starting guesses for the core as {prefix or 'the top level'}, "
                 f"written by scripts/guesses.py from supply-ramp transients at tt, slow_cold and fast_hot;",
                 "* regenerate after a change to a cell or to the core"]
        for node, (constant, per_volt) in guesses.items():
            lines.append(f".nodeset v({prefix}{node})={{{constant:.4f}{per_volt:+.4f}*vdd}}")
        with open(os.path.join(ROOT, path), "w") as output:
            output.write("\n".join(lines) + "\n")
    print(f"guesses: {len(guesses)} of {len(nodes)} core nodes, written to {', '.join(TARGETS)}")


if __name__ == "__main__":
    main()
