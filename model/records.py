"""Long records of the behavioural model at one corner, for make model.

usage: python3 -m model.records PROCESS VDD TEMP FOLDER

Every figure here comes from the model, with its parameters from block simulations at the
corner, and none from the transistor filter.
"""

import json
import os
import shutil
import subprocess
import sys
import time

import numpy as np

from measure import ac
from measure.reader import MeasureError, read_table

from model import bench, blocks, compose, network, simulators, spice
from model.netlist import ROOT

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
THD_CODE = 3
NOISE_CODE = 7
THD_AMPLITUDES = (0.1e-6, 0.2e-6, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6)
THD_TONES = (20, 10, 5, 2)
THD_STEP = 5e-9
HARMONICS = 7
NOISE_POINTS = np.logspace(3, 6, 13)
NOISE_BAND = (1e3, 1e6)
NOISE_STEP = 20e-9
NOISE_SAMPLES = 2 ** 20
NOISE_SETTLE = 5000
NOISE_SEED = 1
PEAK = 1e-6


def corner_files(process, vdd, temp, folder):
    """Header and cells for a run by hand, as signoff would give them."""
    if process not in PROCESSES:
        raise MeasureError(f"no process corner {process} in ihp-sg13g2 ({' '.join(PROCESSES)})")
    os.makedirs(folder, exist_ok=True)
    result = subprocess.run([os.path.join(ROOT, "scripts", "header"), process, vdd, temp],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"scripts/header: {result.stderr.strip()}")
    options = None
    with open(os.path.join(ROOT, "signoff", "denbi.toml")) as configuration:
        for line in configuration:
            if line.startswith("options = "):
                options = line.split("=", 1)[1].strip().strip('"')
    if options is None:
        raise MeasureError("signoff/denbi.toml has no simulator options")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as text:
        text.write(result.stdout + f".option {options}\n")

    cells = [os.path.join(ROOT, "build", "netlist", f"{cell}.spice") for cell in ("mocf", "mocf_inner", "cmfb", "bias")]
    cells.append(os.path.join(ROOT, "build", "extracted", "daca.spice"))
    cells.append(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    for path in cells:
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing; make netlist layout and signoff extract make it")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as text:
        text.write("".join(f".include {path}\n" for path in cells))
    corner = spice.Corner(header, netlist, f"{process}_{vdd}_{temp}", float(vdd))
    corner.check(temp)
    return corner


def known_answer(folder):
    """The signal-flow equations alone read f0 = A x 125 kHz x 1.010 and Q near 0.700."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "model", "params_ideal.svh"), os.path.join(folder, "denbi_params.svh"))
    sources = [simulators.MODEL, os.path.join(ROOT, "model", "response_tb.sv")]
    readings = {}
    for simulator in simulators.SIMULATORS:
        place = simulators.run(simulator, os.path.join(folder, simulator), folder, sources, "response_tb")
        spectra = simulators.responses(place, bench.SWEEP)
        readings[simulator] = []
        for code in compose.CODES:
            response = ac.Response(dict(frequency=bench.SWEEP, **spectra[code]), f"{simulator} at code {code}")
            f0 = response.f0()
            q = response.magnitude("lp", f0) / response.magnitude("lp", f0 / 100)
            readings[simulator].append((f0, q))
            if abs(f0 / ((1 + code) * 125.0e3 * 1.010) - 1) > 1e-3 or abs(q - 0.700) > 3e-3:
                raise MeasureError(f"{simulator}: the ideal parameters read f0 {f0:.6g} Hz and Q {q:.5f} "
                                   f"at code {code}, not {(1 + code) * 126.25:.6g} kHz and 0.700")
    difference = max(abs(a[0] / b[0] - 1) + abs(a[1] / b[1] - 1)
                     for a, b in zip(readings["icarus"], readings["verilator"]))
    if difference > bench.AGREEMENT:
        raise MeasureError(f"the ideal parameters read {difference:.3g} apart under icarus and verilator")
    return readings["icarus"], difference


def sweep_deck(layout, corner, folder):
    """DC sweep of a follower and a daca alone, each driven at its regulated input."""
    follower = next(instance for instance in layout.signal if instance.kind == "mocf_inner")
    daca = next(instance for instance in layout.signal if instance.kind == "daca")
    background = "\n".join(instance.text() for instance in layout.background)
    body = [blocks.supplies(), f".include {os.path.join(ROOT, 'benches', 'codes.sp')}", f".param code={THD_CODE}",
            background, layout.buffers(), "vsweep sweep 0 dc 0"]
    body += blocks.copy_lines(layout, follower) + blocks.copy_lines(layout, daca)
    body.append(blocks.guesses(layout, [follower, daca]))

    # the servo of a regulated node keeps its source's current at zero, so the injection enters the cell
    x = follower.nodes[0]
    body.append(f"bdrive_x {layout.level(x)} {blocks.copy_name(follower, x)} i = v(sweep)*1e-6")
    inputs = daca.nodes[0], daca.nodes[1]
    body.append(f"bdrive_p {layout.level(inputs[0])} {blocks.copy_name(daca, inputs[0])} i = v(sweep)*1e-6")
    body.append(f"bdrive_n {layout.level(inputs[1])} {blocks.copy_name(daca, inputs[1])} i = -v(sweep)*1e-6")

    output = follower.nodes[2]
    outputs = daca.nodes[4], daca.nodes[5]
    vectors = " ".join(f"i({blocks.source_name(instance, node)})"
                       for instance, node in ((follower, output), (daca, outputs[0]), (daca, outputs[1])))
    body += [".control", "set wr_vecnames", "set wr_singlescale", "dc vsweep -1 1 0.02",
             f"wrdata sweep.data {vectors}", ".endc"]
    names = {"follower": f"i({blocks.source_name(follower, output)})",
             "daca_p": f"i({blocks.source_name(daca, outputs[0])})",
             "daca_n": f"i({blocks.source_name(daca, outputs[1])})"}
    return os.path.join(folder, "sweep"), spice.deck("model blocks: dc sweep of a follower and a daca", corner,
                                                     "\n".join(body)), names


def odd_fit(drive, output):
    """Relative third- and fifth-order terms of the differential transfer of one half's sweep."""
    if len(drive) % 2 != 1 or np.any(np.abs(drive + drive[::-1]) > 1e-12):
        raise MeasureError("the sweep is not symmetric about zero")
    differential_in = 2 * drive
    differential_out = output - output[::-1]
    design = np.column_stack([differential_in, differential_in ** 3, differential_in ** 5])
    scale = np.max(np.abs(differential_in))
    solution, *_ = np.linalg.lstsq(design / [scale, scale ** 3, scale ** 5], differential_out, rcond=None)
    linear, cubic, quintic = solution / [scale, scale ** 3, scale ** 5]
    if linear == 0:
        raise MeasureError("the sweep has no linear term")
    return cubic / linear, quintic / linear


def nonlinearity(layout, corner, folder):
    place, deck, names = sweep_deck(layout, corner, folder)
    spice.run_all([(place, deck)], 1)
    table = read_table(place, "sweep.data", "v-sweep", real_vectors=list(names.values()))
    drive = table["v-sweep"] * 1e-6
    follower = -table[names["follower"]]
    daca = -(table[names["daca_p"]] - table[names["daca_n"]]) / 2
    follower_terms = odd_fit(drive, follower)
    daca_terms = odd_fit(drive, daca)
    return {"FOLLOWER_CUBIC": follower_terms[0], "FOLLOWER_QUINTIC": follower_terms[1],
            "DACA_CUBIC": daca_terms[0], "DACA_QUINTIC": daca_terms[1]}


def setup(folder, values):
    with open(os.path.join(folder, "records_setup.svh"), "w") as text:
        for name, value in values.items():
            kind = "int" if isinstance(value, int) else "real"
            text.write(f"localparam {kind} {name} = {value if kind == 'int' else format(value, '.17g')};\n")


def thd_records(folder, parameters_file, f0, terms):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(parameters_file, os.path.join(folder, "denbi_params.svh"))
    setup(folder, dict(CODE=THD_CODE, STEP=THD_STEP, HARMONICS=HARMONICS, **terms))
    points = [(amplitude, f0 / divisor) for divisor in THD_TONES for amplitude in THD_AMPLITUDES]
    results = {}
    for simulator in simulators.SIMULATORS:
        place = os.path.join(folder, simulator)
        if os.path.isdir(place):
            shutil.rmtree(place)
        os.makedirs(place)
        with open(os.path.join(place, "thd_points.txt"), "w") as text:
            text.write(f"{len(points)}\n" + "".join(f"{amplitude:.9e} {tone:.9e} 5 5\n" for amplitude, tone in points))
        executable = simulators.build(simulator, place, folder, [simulators.MODEL,
                                                                os.path.join(ROOT, "model", "thd_tb.sv")], "thd_tb")
        simulators.command(executable, place, 10, simulator)
        table = simulators.read_columns(os.path.join(place, "thd.txt"), 2 + HARMONICS)
        if len(table) != len(points):
            raise MeasureError(f"{place}/thd.txt has {len(table)} points, {len(points)} asked")
        results[simulator] = table
    difference = np.max(np.abs(results["icarus"][:, 2:] - results["verilator"][:, 2:]) / results["icarus"][:, 2:3])
    if difference > 1e-9:
        raise MeasureError(f"the thd records of icarus and verilator differ by {difference:.3g} of the fundamental")
    table = results["icarus"]
    thd = 20 * np.log10(np.sqrt(np.sum(table[:, 3:] ** 2, axis=1)) / table[:, 2])
    divisors = [divisor for divisor in THD_TONES for _ in THD_AMPLITUDES]
    return [(row[0], divisor, row[1], value) for row, value, divisor in zip(table, thd, divisors)], difference


def noise_parameters(layout, composition, corner, folder, workers):
    """Input-referred noise of every code from .noise of the blocks, composed through the network."""
    jobs = []
    chosen = {}
    for code in compose.CODES:
        admittances, loads = composition.terms(code)
        frequency, transfer = network.transfers(layout.nodes, admittances, loads)
        indices = [int(np.argmin(np.abs(np.log(frequency / point)))) for point in NOISE_POINTS]
        weights = [{(instance.name, node): transfer[node][index]
                    for instance in layout.signal for node in layout.ports[instance.name]} for index in indices]
        chosen[code] = frequency[indices]
        jobs.append(blocks.noise_deck(layout, corner, folder, code, weights, frequency[indices]))
    spice.run_all(jobs, workers)

    result = {}
    for code, (place, _) in zip(compose.CODES, jobs):
        output = blocks.read_noise(place, len(NOISE_POINTS))
        frequency, responses = composition.response(code)
        lp = np.interp(np.log(chosen[code]), np.log(frequency), np.abs(responses["lp"]))
        referred = output / lp ** 2

        # in-band power through the composed low pass, and the white density that gives the same
        band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        fine = frequency[band]
        density = np.exp(np.interp(np.log(fine), np.log(chosen[code]), np.log(referred)))
        gain_squared = np.abs(responses["lp"][band]) ** 2
        power = np.trapezoid(density * gain_squared, fine)
        white = np.sqrt(power / np.trapezoid(gain_squared, fine))
        signal = (np.abs(np.interp(np.log(1e3), np.log(frequency), np.abs(responses["lp"]))) * PEAK) ** 2 / 2
        result[code] = {"frequency": chosen[code], "output": output, "referred": referred, "white": white,
                        "noise_rms": np.sqrt(power), "snr_db": 10 * np.log10(signal / power)}
    return result


def noise_record(folder, parameters_file, f0):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(parameters_file, os.path.join(folder, "denbi_params.svh"))
    length = NOISE_SAMPLES * NOISE_STEP
    tone = round(f0 / 10 * length) / length
    setup(folder, dict(CODE=NOISE_CODE, STEP=NOISE_STEP, SEED=NOISE_SEED, SAMPLES=NOISE_SAMPLES,
                       SETTLE=NOISE_SETTLE, TONE_PEAK=PEAK, TONE=tone))
    records = {}
    for simulator in simulators.SIMULATORS:
        place = simulators.run(simulator, os.path.join(folder, simulator), folder,
                               [simulators.MODEL, os.path.join(ROOT, "model", "noise_tb.sv")], "noise_tb")
        records[simulator] = simulators.read_columns(os.path.join(place, "noise.txt"), 1)[:, 0]
        if len(records[simulator]) != NOISE_SAMPLES:
            raise MeasureError(f"{place}/noise.txt has {len(records[simulator])} samples, {NOISE_SAMPLES} asked")
    difference = np.max(np.abs(records["icarus"] - records["verilator"])) / np.std(records["icarus"])
    if difference > 1e-9:
        raise MeasureError(f"the noise records of icarus and verilator differ by {difference:.3g} of their spread")
    return spectrum(records["icarus"], tone), tone, difference


def spectrum(record, tone):
    """One-sided density of a record (Blackman-Harris window), the tone's power and the noise in band."""
    count = len(record)
    rate = 1 / NOISE_STEP
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    values = np.fft.rfft((record - np.mean(record)) * window)
    density = 2 * np.abs(values) ** 2 / (rate * np.sum(window ** 2))
    frequency = np.arange(len(values)) * rate / count
    step = rate / count
    tone_bin = int(round(tone / step))
    lobe = np.zeros(len(values), dtype=bool)
    lobe[tone_bin - 5:tone_bin + 6] = True
    signal = np.sum(density[lobe]) * step
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    # the tone's lobe is filled with the mean density of the band beside it
    fill = np.mean(density[band & ~lobe & (np.abs(frequency - tone) < 100 * step)])
    noise = (np.sum(density[band & ~lobe]) + fill * np.sum(band & lobe)) * step
    return {"frequency": frequency, "density": density, "signal": signal, "noise": noise,
            "snr_db": 10 * np.log10(signal / noise)}


def plots(folder, corner, thd, noise, record):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for divisor in THD_TONES:
        rows = [row for row in thd if row[1] == divisor]
        axes.plot([row[0] * 1e6 for row in rows], [row[3] for row in rows], marker="o", label=f"f0/{divisor}")
    axes.set_xlabel("input, uA peak differential")
    axes.set_ylabel("LP THD, dB")
    axes.set_title(f"model, gain {THD_CODE + 1}, {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "thd.png"), dpi=100)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 4))
    frequency = record["frequency"][1:]
    density = record["density"][1:]
    edges = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 200)
    which = np.digitize(frequency, edges)
    centres = [np.mean(frequency[which == band]) for band in np.unique(which)]
    means = [np.mean(density[which == band]) for band in np.unique(which)]
    axes.loglog(centres, np.sqrt(means) * 1e12, label="model record")
    axes.loglog(noise[NOISE_CODE]["frequency"], np.sqrt(noise[NOISE_CODE]["output"]) * 1e12, "o",
                label="blocks composed (.noise)")
    axes.set_xlim(1e2, 2e7)
    axes.set_ylim(1e-1, 1e4)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("LP output noise, pA/rtHz")
    axes.set_title(f"model, gain {NOISE_CODE + 1}, {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "noise_spectrum.png"), dpi=100)
    pyplot.close(figure)


def main():
    if len(sys.argv) != 5:
        print("usage: python3 -m model.records PROCESS VDD TEMP FOLDER", file=sys.stderr)
        sys.exit(2)
    process, vdd, temp, output = sys.argv[1:]
    output = os.path.abspath(output)
    began = time.time()
    workers = int(os.environ.get("MODEL_WORKERS", "3"))
    corner = corner_files(process, vdd, temp, os.path.join(output, "corner"))
    folder = os.path.join(output, corner.name)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)

    ideal, ideal_difference = known_answer(os.path.join(output, "ideal"))
    print(f"ideal parameters: f0 {ideal[0][0] / 1e3:.3f} to {ideal[7][0] / 1e3:.3f} kHz, "
          f"Q {min(q for _, q in ideal):.4f} to {max(q for _, q in ideal):.4f}, "
          f"icarus and verilator {ideal_difference:.2g} apart")

    figures, parameters, composition = bench.evaluate(corner, os.path.join(folder, "bench"), workers)
    layout = composition.layout
    terms = nonlinearity(layout, corner, folder)
    noise = noise_parameters(layout, composition, corner, folder, workers)

    parameters_file = os.path.join(folder, "denbi_params.svh")
    simulators.write_parameters(parameters_file, [entry["pole"] for entry in parameters],
                                [entry["quality"] for entry in parameters], [entry["gain"] for entry in parameters],
                                [entry["offset"] for entry in parameters],
                                [noise[code]["white"] for code in compose.CODES])
    named = dict(figures)
    thd, thd_difference = thd_records(os.path.join(folder, "thd"), parameters_file,
                                      named[f"model_f0_code{THD_CODE}_khz"] * 1e3, terms)
    record, tone, noise_difference = noise_record(os.path.join(folder, "noise"), parameters_file,
                                                  named[f"model_f0_code{NOISE_CODE}_khz"] * 1e3)
    plots(folder, corner.name, thd, noise, record)

    # transistor figures stay in the bench's own output, never among the model's records
    entries = [(name, value, "") for name, value in figures if not name.startswith("transistor_")]
    entries += [("model_follower_cubic_per_ua2", terms["FOLLOWER_CUBIC"] * 1e-12, "1/uA^2"),
                ("model_daca_cubic_per_ua2", terms["DACA_CUBIC"] * 1e-12, "1/uA^2")]
    for amplitude, divisor, tone_hz, value in thd:
        entries.append((f"model_thd_gain{THD_CODE + 1}_{amplitude * 1e6:g}ua_f0_over_{divisor}_db", value, "dB"))
    for code in compose.CODES:
        entries.append((f"model_noise_code{code}_pa_per_rthz", noise[code]["white"] * 1e12, "pA/rtHz"))
    entries += [
        (f"composed_snr_gain{NOISE_CODE + 1}_db", noise[NOISE_CODE]["snr_db"], "dB"),
        (f"composed_lp_noise_gain{NOISE_CODE + 1}_na", noise[NOISE_CODE]["noise_rms"] * 1e9, "nA"),
        (f"model_snr_gain{NOISE_CODE + 1}_db", record["snr_db"], "dB"),
        (f"model_lp_noise_gain{NOISE_CODE + 1}_na", np.sqrt(record["noise"]) * 1e9, "nA"),
        ("model_records_simulator_difference", max(thd_difference, noise_difference), ""),
    ]
    with open(os.path.join(folder, "records.json"), "w") as text:
        json.dump({"corner": corner.name, "process": process, "vdd": float(vdd), "temp": float(temp),
                   "source": "model",
                   "figures": [{"name": name, "value": float(value), "unit": unit, "corner": corner.name,
                                "source": "model"} for name, value, unit in entries]}, text, indent=1)
    for name, value, unit in entries:
        print(f"{name} = {value:.6g}")
    print(f"make model at {corner.name}: {time.time() - began:.0f} s; records and plots in {folder}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model.records: {error}", file=sys.stderr)
        sys.exit(1)
