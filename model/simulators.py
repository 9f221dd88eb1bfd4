"""The behavioural model under Icarus and Verilator, and its response read back."""

import os
import shutil
import subprocess

import numpy as np

from measure.reader import MeasureError

from model.netlist import ROOT

MODEL = os.path.join(ROOT, "model", "denbi_model.sv")
SIMULATORS = ("icarus", "verilator")
STEP = 2.0e-9
CODES = range(8)


def write_parameters(path, f0, q, gain, offset, noise):
    """denbi_params.svh with one value per code; code 0's values stand for an unknown code."""
    functions = (("f0_of", f0), ("q_of", q), ("gain_of", gain), ("offset_of", offset), ("noise_of", noise))
    lines = []
    for name, values in functions:
        if len(values) != len(CODES) or not all(np.isfinite(values)):
            raise MeasureError(f"{name} needs a finite value for each of the {len(CODES)} codes")
        lines.append(f"function automatic real {name}(input logic [2:0] code);")
        lines.append("  case (code)")
        for code in CODES:
            lines.append(f"    3'd{code}: {name} = {values[code]:.17g};")
        lines.append(f"    default: {name} = {values[0]:.17g};")
        lines.append("  endcase")
        lines.append("endfunction")
        lines.append("")
    with open(path, "w") as header:
        header.write("\n".join(lines))


def command(arguments, folder, minutes, label):
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise MeasureError(f"{label}: {arguments[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{label}: {arguments[0]} ran past {minutes} minutes")
    with open(os.path.join(folder, f"{os.path.basename(arguments[0])}.log"), "a") as log:
        log.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{label}: {' '.join(arguments[:2])} exited with {result.returncode}: "
                           f"{(result.stderr or result.stdout).strip()[-400:]}")
    return result


def build(simulator, folder, include, sources, top):
    """Compile SOURCES with the include folder; returns the command that runs the result."""
    os.makedirs(folder, exist_ok=True)
    if simulator == "icarus":
        binary = os.path.join(folder, f"{top}.vvp")
        command(["iverilog", "-g2012", "-s", top, "-I", include, "-o", binary] + sources, folder, 5, simulator)
        return ["vvp", "-n", binary]
    if simulator == "verilator":
        objects = os.path.join(folder, "obj")
        command(["verilator", "--binary", "-j", "1", "--top-module", top, f"-I{include}",
                 "-Mdir", objects, "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND"] + sources, folder, 10, simulator)
        return [os.path.join(objects, f"V{top}")]
    raise MeasureError(f"no simulator {simulator}")


def run(simulator, folder, include, sources, top, minutes=10):
    """Build and run TOP under SIMULATOR in FOLDER; the testbench writes its files there."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    executable = build(simulator, folder, include, sources, top)
    command(executable, folder, minutes, simulator)
    return folder


def read_columns(path, columns):
    """Rows of COLUMNS numbers; a short, long or unparsed row fails."""
    try:
        with open(path) as text:
            rows = []
            for number, line in enumerate(text, start=1):
                words = line.split()
                if len(words) != columns:
                    raise MeasureError(f"{path} line {number}: {len(words)} values, {columns} expected")
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    raise MeasureError(f"{path} line {number}: not a number in '{line.strip()}'")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not rows:
        raise MeasureError(f"{path} is empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    return table


def responses(folder, frequency, step=STEP):
    """{code: {lp, bp, hp}} from the unit-sample responses that response_tb writes."""
    table = read_columns(os.path.join(folder, "response.txt"), 5)
    result = {}
    for code in CODES:
        rows = table[table[:, 0] == code]
        if len(rows) == 0:
            raise MeasureError(f"{folder}/response.txt has no samples of code {code}")
        sample = rows[:, 1]
        if np.any(sample != np.arange(len(rows))):
            raise MeasureError(f"{folder}/response.txt: the samples of code {code} are not in order")
        tail = np.max(np.abs(rows[-len(rows) // 10:, 2:])) / np.max(np.abs(rows[:, 2:]))
        if tail > 1e-9:
            raise MeasureError(f"{folder}/response.txt: the response of code {code} has not died away "
                               f"({tail:.2g} of its peak in its last tenth)")
        # the spectrum of a response that has died away, at any frequency
        spectrum = np.zeros((len(frequency), 3), dtype=complex)
        for first in range(0, len(frequency), 16):
            part = frequency[first:first + 16]
            spectrum[first:first + 16] = np.exp(-2j * np.pi * step * np.outer(part, sample)) @ rows[:, 2:]
        result[code] = {name: spectrum[:, column] for column, name in enumerate(("lp", "bp", "hp"))}
    return result
