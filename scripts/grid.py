"""Run the ac bench at codes 0 and 7 at every combination of process, supply and temperature.

Each combination runs benches/ac.sp through scripts/run, with the drawn cells
extracted as signoff simulates them and the passives at the corner that the
process implies (wcs at ss, bcs at ff, typical otherwise). The table gives
f0 and Q of both codes, the f0 ratio of code 7, and how ngspice found the
operating point. A combination whose run fails, whose operating point fell
back to a transient or whose response cannot be read is a miss, with its
cause, and the script then exits 1 after writing the whole table.
"""

import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import oplog
from measure.ac import Response
from measure.reader import MeasureError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = ["1.08", "1.2", "1.32"]
TEMPERATURES = ["-40", "27", "85"]
CODES = [0, 7]
SWEEP = "foreach k 0 1 2 3 4 5 6 7"


def deck(folder):
    """benches/ac.sp with its code loop cut to the codes of the grid, written into folder."""
    with open(os.path.join(ROOT, "benches", "ac.sp")) as source:
        text = source.read()
    if text.count(SWEEP) != 1:
        sys.exit(f"grid: benches/ac.sp has no single line '{SWEEP}'")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as copy:
        copy.write(text.replace(SWEEP, "foreach k " + " ".join(map(str, CODES))))
    return path


def solver_path(log):
    """How the operating points were found: direct, or the continuation that ngspice needed."""
    steps = []
    if re.search(r"gmin stepping", log, re.IGNORECASE):
        steps.append("gmin stepping")
    if re.search(r"source stepping", log, re.IGNORECASE):
        steps.append("source stepping")
    return ", ".join(steps) or "direct"


def run(process, vdd, temp, build):
    folder = os.path.join(build, f"{process}_{vdd}_{temp}")
    os.makedirs(folder, exist_ok=True)
    result = {"process": process, "vdd": vdd, "temp": temp}
    started = subprocess.run([os.path.join(ROOT, "scripts", "run"), deck(folder), folder, process, vdd, temp],
                             cwd=ROOT, env=dict(os.environ, EXTRACTED="daca"), capture_output=True, text=True)
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            log = handle.read()
    except OSError:
        log = ""
    result["solver"] = solver_path(log)
    try:
        oplog.check(folder)
        if started.returncode:
            raise MeasureError(started.stderr.strip().splitlines()[-1] if started.stderr.strip() else "run failed")
        for code in CODES:
            name = f"ac_code{code}.data"
            response = Response(read_table(folder, name, "frequency", complex_vectors=["lp", "bp", "hp"]), name)
            f0 = response.f0()
            result[f"f0_{code}"] = f0
            result[f"q_{code}"] = response.magnitude("lp", f0) / response.magnitude("lp", f0 / 100)
        result["ratio"] = result["f0_7"] / (8 * result["f0_0"])
    except MeasureError as error:
        result["miss"] = str(error)
    return result


def row(result):
    head = f"| {result['process']} | {result['vdd']} | {result['temp']} | "
    if "miss" in result:
        return head + f"miss | | | | | | {result['solver']}: {result['miss']} |"
    return head + (f"solved | {result['f0_0'] / 1e3:.1f} | {result['f0_7'] / 1e3:.1f} | {result['ratio']:.3f} | "
                   f"{result['q_0']:.3f} | {result['q_7']:.3f} | {result['solver']} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "grid"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    combinations = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda combination: run(*combination, arguments.build), combinations))

    lines = ["| process | vdd (V) | temp (C) | operating point | f0 code 0 (kHz) | f0 code 7 (kHz) | f0 ratio | "
             "Q code 0 | Q code 7 | solver |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    lines += [row(result) for result in results]
    misses = sum("miss" in result for result in results)
    lines.append("")
    lines.append(f"{len(results) - misses} of {len(results)} combinations solved, {misses} missed")
    table = "\n".join(lines) + "\n"
    with open(os.path.join(arguments.build, "table.md"), "w") as output:
        output.write(table)
    print(table, end="")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
