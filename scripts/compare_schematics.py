"""Show that the leaf schematics of xschem/ are the same circuits as those of an earlier commit.

Each cell is netlisted from both versions twice: in the kit's LVS format, which
netgen compares device by device with the kit's setup and its property rules,
and as the simulation netlist, whose device lines are compared as sorted text
after the subcells are flattened. A device of a subcell instance is named as
the flat drawing named it (MUO in XU3P becomes XMUO3P, MSAN in XS1 becomes
XMSAN1), so a circuit redrawn with repeated subcells gives exactly the lines of
its flat original. The script exits non-zero on any difference or failure.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "cap_cmim", "cparasitic")


def export(revision, folder):
    names = subprocess.run(["git", "-C", ROOT, "ls-tree", "--name-only", revision, "xschem/"],
                           check=True, capture_output=True, text=True).stdout.split()
    os.makedirs(os.path.join(folder, "xschem"))
    for name in names:
        text = subprocess.run(["git", "-C", ROOT, "show", f"{revision}:{name}"],
                              check=True, capture_output=True, text=True).stdout
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def netlist(folder, cell, lvs):
    out = os.path.join(folder, "lvs" if lvs else "sim")
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    environment = dict(os.environ, HOME=home, XSCHEM_USER_LIBRARY_PATH=os.path.join(folder, "xschem"))
    script = "set top_is_subckt 1; set undo_type memory" + ("; set lvs_netlist 1" if lvs else "")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", os.path.join(PDK, "xschem", "xschemrc"),
                    "--tcl", script, "-o", out, os.path.join(folder, "xschem", cell + ".sch")],
                   check=True, env=environment, capture_output=True, cwd=folder)
    path = os.path.join(out, cell + ".spice")
    text = open(path).read() if os.path.exists(path) else ""
    if not re.search(rf"^\.subckt {cell} ", text, re.M):
        sys.exit(f"{path}: no .subckt line for {cell}")
    if "IS MISSING" in text:
        sys.exit(f"{path}: a symbol was not found")
    return path


def flat_devices(path):
    subckts, top, current = {}, None, None
    for line in open(path):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            subckts[current] = (fields[2:], [])
            top = top or current
        elif fields[0] == ".ends":
            current = None
        elif current:
            subckts[current][1].append(fields)

    def expand(name, nets, suffix):
        lines = []
        for fields in subckts[name][1]:
            index = next(i for i, token in enumerate(fields) if i and (token in subckts or token in MODELS))
            model, nodes = fields[index], [nets[node] if node in nets else node + suffix for node in fields[1:index]]
            if model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(nodes):
                    sys.exit(f"{path}: {fields[0]} has {len(nodes)} nodes for {len(ports)} ports of {model}")
                lines += expand(model, dict(zip(ports, nodes)), fields[0][2:])
            else:
                lines.append(" ".join([fields[0] + suffix] + nodes + fields[index:]))
        return lines

    return sorted(expand(top, {port: port for port in subckts[top][0]}, ""))


def compare(cell, old, new, folder):
    failures = []
    report = os.path.join(folder, cell + ".netgen")
    subprocess.run(["netgen", "-batch", "lvs", f"{netlist(old, cell, True)} {cell}",
                    f"{netlist(new, cell, True)} {cell}", os.path.join(PDK, "netgen", "ihp-sg13g2_setup.tcl"),
                    report], check=True, capture_output=True, cwd=folder)
    text = open(report).read() if os.path.exists(report) else ""
    if "Circuits match uniquely" not in text:
        failures.append("netgen finds no unique match")
    if "Property errors were found" in text:
        failures.append("netgen finds property errors")
    devices = [flat_devices(netlist(tree, cell, False)) for tree in (old, new)]
    if devices[0] != devices[1]:
        failures.append("device lines differ: " + "; ".join(sorted(set(devices[0]) ^ set(devices[1]))[:6]))
    count = re.search(r"Number of devices: *(\d+)", text)
    loose = sorted(set(re.findall(r"\(1\) disconnected node: (\S+)", text)))
    print(f"{cell}: netgen {'unique match' if 'Circuits match uniquely' in text else 'no match'}, "
          f"{count.group(1) if count else '?'} devices, {len(devices[1])} device lines, "
          f"unconnected {' '.join(loose) or 'none'}" + (", " + ", ".join(failures) if failures else ", same circuit"))
    return not failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("revision")
    parser.add_argument("cells", nargs="*", default=["mocf", "mocf_inner", "bias", "cmfb", "daca"])
    parser.add_argument("--keep", help="folder for the netlists and netgen reports (default: a temporary one)")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.keep or tempfile.mkdtemp(prefix="compare_schematics."))
    os.makedirs(folder, exist_ok=True)
    old, new = os.path.join(folder, "old"), os.path.join(folder, "new")
    for tree in (old, new):
        if os.path.exists(tree):
            sys.exit(f"{tree} exists; give an empty folder")
    export(arguments.revision, old)
    os.makedirs(os.path.join(new, "xschem"))
    for name in os.listdir(os.path.join(ROOT, "xschem")):
        with open(os.path.join(ROOT, "xschem", name)) as source, open(os.path.join(new, "xschem", name), "w") as copy:
            copy.write(source.read())
    results = [compare(cell, old, new, folder) for cell in arguments.cells]
    print(f"netlists and reports in {folder}")
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()
