"""Command bench of the behavioural model at one corner, run by signoff as python3 -m model.bench."""

import os
import resource
import sys
import time

import numpy as np

from measure import ac
from measure.reader import MeasureError

from model import blocks, compose, simulators, spice
from model.netlist import ROOT

# one ngspice run at a time by default, since signoff runs the corners side by side
WORKERS = int(os.environ.get("MODEL_WORKERS", "1"))
CODE_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7))
# the ac bench's sweep, on which the model's response is read
SWEEP = np.logspace(2, np.log10(20e6), int(round(40 * np.log10(20e6 / 100))) + 1)
# icarus and verilator round the last bit apart, nothing more
AGREEMENT = 1e-9


def rule_grid(f0):
    return np.logspace(np.log10(f0 / 1000), np.log10(f0 * 100), 1001)


def transistor_deck(corner):
    """The ac bench as signoff runs it, with its includes resolved from the project's root."""
    path = os.path.join(ROOT, "benches", "ac.sp")
    with open(path) as source:
        lines = source.read().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        if words and words[0].lower() == ".end":
            continue
        body.append(line)
    return spice.deck("ac bench, run by the model bench", corner, "\n".join(body))


def ratio_worst(f0):
    """f0(A) / (A f0(1)) of the code farthest from 1, with its side kept."""
    ratios = [f0[code] / ((1 + code) * f0[0]) for code in range(1, len(f0))]
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def worst_error_pct(model, transistor):
    """Largest |model / transistor - 1| over codes and simulators, in percent."""
    errors = [abs(values[code] / transistor[code] - 1) * 100
              for values in model.values() for code in range(len(transistor))]
    return max(errors)


def model_figures(folder, parameters):
    """Run the model under both simulators; f0 and Q of every code by the ac rule."""
    header = os.path.join(folder, "denbi_params.svh")
    simulators.write_parameters(header, [entry["pole"] for entry in parameters],
                                [entry["quality"] for entry in parameters],
                                [entry["gain"] for entry in parameters],
                                [entry["offset"] for entry in parameters], [0.0] * len(parameters))
    sources = [simulators.MODEL, os.path.join(ROOT, "model", "response_tb.sv")]
    results = {}
    for simulator in simulators.SIMULATORS:
        place = simulators.run(simulator, os.path.join(folder, simulator), folder, sources, "response_tb")
        spectra = simulators.responses(place, SWEEP)
        f0 = []
        q = []
        for code in compose.CODES:
            response = ac.Response(dict(frequency=SWEEP, **spectra[code]), f"{simulator} model at code {code}")
            value = response.f0()
            f0.append(value)
            q.append(response.magnitude("lp", value) / response.magnitude("lp", value / 100))
        results[simulator] = (f0, q)
    return results


def evaluate(corner, folder, workers=WORKERS):
    """Block benches, composition, the model under both simulators and the transistor ac."""
    layout = blocks.Layout()
    jobs = blocks.block_decks(layout, corner, folder, CODE_GROUPS)
    jobs.append((os.path.join(folder, "ac"), transistor_deck(corner)))
    spice.run_all(jobs, workers)

    composition = compose.Composition(layout, folder, CODE_GROUPS)
    parameters = compose.parameters(composition, rule_grid)
    models = model_figures(folder, parameters)

    transistor = {name: value for name, value in ac.measure(os.path.join(folder, "ac"))}
    transistor_f0 = [transistor[f"f0_code{code}_khz"] * 1e3 for code in compose.CODES]

    # the two simulators must agree to rounding
    icarus_f0, icarus_q = models["icarus"]
    verilator_f0, verilator_q = models["verilator"]
    difference = max(max(abs(a / b - 1) for a, b in zip(icarus_f0, verilator_f0)),
                     max(abs(a / b - 1) for a, b in zip(icarus_q, verilator_q)))

    figures = []
    for code in compose.CODES:
        entry = parameters[code]
        figures += [
            (f"transistor_f0_code{code}_khz", transistor_f0[code] / 1e3),
            (f"composed_f0_code{code}_khz", entry["f0"] / 1e3),
            (f"model_f0_code{code}_khz", icarus_f0[code] / 1e3),
            (f"model_q_code{code}", icarus_q[code]),
            (f"model_gain_code{code}", entry["gain"]),
            (f"model_offset_code{code}_na", entry["offset"] * 1e9),
        ]
    remainder = [(entry["f0"] / transistor_f0[code] - 1) * 100 for code, entry in enumerate(parameters)]
    figures += [
        ("f0_error_pct", worst_error_pct({name: values[0] for name, values in models.items()}, transistor_f0)),
        ("composition_remainder_pct", max(remainder, key=abs)),
        ("model_f0_ratio_worst", ratio_worst(icarus_f0)),
        ("model_q_min", min(icarus_q)),
        ("model_q_max", max(icarus_q)),
        ("simulator_difference", difference),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    if difference > AGREEMENT:
        raise MeasureError(f"icarus and verilator differ by {difference:.3g} in f0 or Q, more than rounding")
    return figures, parameters, composition


def main():
    began = time.time()
    corner = spice.Corner.from_environment()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not a folder")
    figures, _, _ = evaluate(corner, folder)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench at {corner.name}: {time.time() - began:.1f} s, "
          f"{used.ru_utime + used.ru_stime:.1f} s of CPU time in its simulations")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model.bench: {error}", file=sys.stderr)
        sys.exit(1)
