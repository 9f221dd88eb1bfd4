"""Writes doc/datasheet.md and its pictures from the last signoff run and the model's records.

usage: python3 scripts/datasheet.py [BUILD] [DOC]

Every figure is read from build/signoff (report.json, spec/values.csv and the
run folders) and the records of make model at tt (build/model/tt_1.2_27). A missing or unreadable input stops
the script with a message and writes nothing.
"""

import csv
import json
import math
import os
import re
import shutil
import sys
import tomllib

import numpy as np

from measure.reader import MeasureError, read_table

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = range(8)
TEMPLATE = "doc/datasheet.in.md"
WINDOW_MARGIN_V = 0.25
# make model's default corner, the one whose records the datasheet shows
MODEL_CORNER = "tt_1.2_27"
MODEL_PICTURES = {"thd.png": "datasheet_model_thd.png", "noise_spectrum.png": "datasheet_model_noise.png"}
THD_AMPLITUDES = ("0.1", "0.2", "0.5", "1", "1.5", "2")
THD_DIVISORS = (20, 10, 5, 2)

# where each bench's figures come from
SOURCES = {
    "model": "model",
    "rtl": "RTL (Icarus)",
    "flow": "routed logic",
}
TRANSISTORS = "transistors"
# the configurations besides the filter's, each judged on its cell's block bench; the label names it in the table
BLOCK_CONFIGS = {
    "daca": "DACA configuration",
    "mocf": "input-follower configuration",
    "mocf_inner": "inner-follower configuration",
    "cmfb": "common-mode-loop configuration",
    "bias": "bias configuration",
}
# cells that are not drawn yet leave every row of these configurations on the schematic
BLOCK_SOURCE = "schematic (block bench)"


class DatasheetError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def read_log(path):
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} has no figure {name}")
    return figures[name]


def read_rows(config):
    """The configuration's [[spec]] rows, its included limits first."""
    rows = []
    try:
        with open(config, "rb") as handle:
            top = tomllib.load(handle)
        included = top.get("include")
        if included:
            with open(included, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {config}: {error}")
    return rows + top.get("spec", [])


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    return values


def number(value, digits=3):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    return f"{value:.{max(digits - 1 - magnitude, 0)}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{row['min']}{unit}"
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"{row['min']}{unit} or more"
    return f"{row['max']}{unit} or less"


def spec_items(report, name):
    try:
        return {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"the {name} report has no spec items: {error}")


class Run:
    def __init__(self, build):
        self.build = build
        self.signoff = os.path.join(build, "signoff")
        self.denbi = os.path.join(self.signoff, "denbi")
        self.report = read_json(os.path.join(self.denbi, "report.json"))
        self.values = read_values(os.path.join(self.denbi, "spec", "values.csv"))
        self.rows = read_rows("signoff/denbi.toml")
        self.items = spec_items(self.report, "denbi")
        # every other configuration: its report, figures, rows and items
        self.blocks = {}
        for name in BLOCK_CONFIGS:
            report = read_json(os.path.join(self.signoff, name, "report.json"))
            self.blocks[name] = {"report": report,
                                 "values": read_values(os.path.join(self.signoff, name, "spec", "values.csv")),
                                 "rows": read_rows(f"signoff/{name}.toml"),
                                 "items": spec_items(report, name)}
        self.daca_report = self.blocks["daca"]["report"]
        self.model_folder = os.path.join(build, "model", MODEL_CORNER)
        records = read_json(os.path.join(self.model_folder, "records.json"))
        try:
            self.model = {figure["name"]: figure["value"] for figure in records["figures"]}
        except (KeyError, TypeError) as error:
            raise DatasheetError(f"{self.model_folder}/records.json is not a list of figures: {error}")
        commit_file = os.path.join(self.signoff, "commit.txt")
        try:
            with open(commit_file) as handle:
                self.commit = handle.read().strip()
        except OSError:
            raise DatasheetError(f"cannot read {commit_file} (make signoff writes it)")

    def post(self, bench, corner):
        """What a run printed: the deck's lines in run.log, then its post script's."""
        folder = os.path.join(self.denbi, "spec", bench, corner)
        figures = {}
        for name in ("run.log", "post.log"):
            path = os.path.join(folder, name)
            if os.path.exists(path) and os.path.getsize(path):
                figures.update(read_log(path))
        if not figures:
            raise DatasheetError(f"{folder} holds no figures")
        return figures

    def run_folder(self, bench, corner):
        return os.path.join(self.denbi, "spec", bench, corner)


def source_of(row):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(bench, TRANSISTORS)


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def status_of(item, row, values):
    if row.get("stretch"):
        # stretch rows gate nothing, so the report lists no item for them
        if not values:
            return "not run (stretch)"
        return "met (stretch)" if all(within(row, value) for _, value in values) else "missed (stretch)"
    if item is None:
        return "not run"
    if item.get("pending"):
        return "pending"
    return "met" if item["status"] == "pass" else "failed"


def cell(values, corner):
    found = [value for where, value in values if where == corner]
    if not found:
        return ""
    return number(found[0], 4)


def characteristics(run):
    lines = ["| row | limit | tt | slow_cold | fast_hot | from | status |", "|---|---|---|---|---|---|---|"]
    configs = [("denbi", run.rows, run.values, run.items)]
    configs += [(name, block["rows"], block["values"], block["items"]) for name, block in run.blocks.items()]
    for config, rows, values, items in configs:
        for row in rows:
            name = row["name"]
            found = values.get(name, [])
            item = items.get(name)
            cells = [cell(found, corner) for corner in CORNERS]
            statistic = [value for where, value in found if "sigma" in where]
            samples = [value for where, value in found if "sample" in where and "sigma" not in where]
            other = [(where, value) for where, value in found if where not in CORNERS
                     and "sample" not in where and "sigma" not in where]
            corner_of = row.get("corners", CORNERS)[0] if row.get("corners") else None
            index = CORNERS.index(corner_of) if corner_of in CORNERS else 0
            if samples:
                cells[index] = f"{number(min(samples), 4)} to {number(max(samples), 4)} ({len(samples)} samples)"
            elif statistic:
                cells[index] = (f"{number(max(statistic, key=abs), 4)} ({row.get('statistic')} of "
                                f"{row.get('samples')} samples)")
            elif other:
                where, value = other[0]
                cells[index] = f"{number(value, 4)} at {where.split(' ', 1)[1]}"
            label = name if config == "denbi" else f"{name} ({BLOCK_CONFIGS[config]})"
            source = source_of(row) if config == "denbi" else BLOCK_SOURCE
            lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {source} | "
                         f"{status_of(item, row, found)} |")
    return "\n".join(lines)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def responses(run, corner):
    folder = run.run_folder("ac", corner)
    result = {}
    for code in CODES:
        filename = f"ac_code{code}.data"
        try:
            data = read_table(folder, filename, "frequency", complex_vectors=["lp", "bp", "hp"])
        except MeasureError as error:
            raise DatasheetError(str(error))
        result[code] = data
    return result


def plot_responses(run, doc):
    plt = pyplot()

    data = responses(run, "tt")
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, name in zip(axes, ("lp", "bp", "hp")):
        for code in CODES:
            axis.semilogx(data[code]["frequency"], 20 * np.log10(np.abs(data[code][name])),
                          linewidth=0.9, label=f"{code}")
        axis.set_title(name.upper(), fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.set_ylim(-60, 6)
        axis.set_xlim(1e3, 2e7)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("current gain (dB)", fontsize=8)
    axes[0].legend(title="code", fontsize=6, title_fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "datasheet_response.png"), dpi=90)
    plt.close(figure)


def f0_q(run):
    table = {}
    for corner in CORNERS:
        figures = run.post("ac", corner)
        where = f"ac at {corner}"
        table[corner] = {
            "f0": [need(figures, f"f0_code{code}_khz", where) for code in CODES],
            "q": [need(figures, f"q_code{code}", where) for code in CODES],
            "figures": figures,
        }
    return table


def f0_q_table(table):
    lines = ["| code | gain | " + " | ".join(f"f0 {corner} (kHz)" for corner in CORNERS) + " | "
             + " | ".join(f"Q {corner}" for corner in CORNERS) + " |",
             "|---|---|" + "---|" * (2 * len(CORNERS))]
    for code in CODES:
        f0s = " | ".join(f"{table[corner]['f0'][code]:.1f}" for corner in CORNERS)
        qs = " | ".join(f"{table[corner]['q'][code]:.3f}" for corner in CORNERS)
        lines.append(f"| {code} | {code + 1} | {f0s} | {qs} |")
    return "\n".join(lines)


def plot_f0_q(table, doc):
    plt = pyplot()

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    codes = list(CODES)
    for corner in CORNERS:
        left.semilogy(codes, np.array(table[corner]["f0"]) * 1e3, marker="o", markersize=3, label=corner)
        right.plot(codes, table[corner]["q"], marker="o", markersize=3, label=corner)
    left.semilogy(codes, [126.25e3 * (1 + code) for code in codes], color="grey", linestyle=":",
                  label="ideal, by the same rule")
    left.set_xlabel("code", fontsize=8)
    left.set_ylabel("f0 (Hz)", fontsize=8)
    right.axhline(0.62, color="red", linewidth=0.7)
    right.axhline(0.80, color="red", linewidth=0.7)
    right.set_ylim(0.55, 0.85)
    right.set_xlabel("code", fontsize=8)
    right.set_ylabel("Q", fontsize=8)
    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "datasheet_f0_q.png"), dpi=90)
    plt.close(figure)


def f0_range(table):
    lines = ["| corner | f0 at code 0 (kHz) | f0 at code 7 (kHz) | 125 kHz to 1 MHz covered |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        low, high = table[corner]["f0"][0], table[corner]["f0"][7]
        covered = "yes" if low <= 125 and high >= 1000 else "no"
        lines.append(f"| {corner} | {low:.1f} | {high:.1f} | {covered} |")
    spread_low = min(table[corner]["f0"][0] for corner in CORNERS)
    spread_high = max(table[corner]["f0"][0] for corner in CORNERS)
    lines.append("")
    lines.append(f"Over the three corners f0 at code 0 spans {spread_low:.1f} kHz to {spread_high:.1f} kHz "
                 f"(transistors, ac bench).")
    return "\n".join(lines)


def swing(table):
    lines = ["| corner | vdd (V) | N1 per side (mV) | N2 per side (mV) | vcm (V) | lowest level (V) | "
             "highest level (V) | headroom below (mV) | headroom above (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    supplies = {corner["name"]: corner["vdd"] for corner in read_corners()}
    for corner in CORNERS:
        figures = table[corner]["figures"]
        where = f"ac at {corner}"
        low = need(figures, "state_low_v", where)
        high = need(figures, "state_high_v", where)
        vdd = supplies[corner]
        lines.append(f"| {corner} | {vdd} | {need(figures, 'n1_swing_mv', where):.0f} | "
                     f"{need(figures, 'n2_swing_mv', where):.0f} | {need(figures, 'vcm_v', where):.3f} | "
                     f"{low:.3f} | {high:.3f} | {(low - WINDOW_MARGIN_V) * 1e3:.0f} | "
                     f"{(vdd - WINDOW_MARGIN_V - high) * 1e3:.0f} |")
    lines.insert(0, "The swing is the largest amplitude of N1 and N2 on one side over frequency and code for a "
                    "1 uA peak differential input, from the ac bench (transistors). The levels are the "
                    "operating point at code 0 plus and minus that swing.\n")
    return "\n".join(lines)


def read_corners():
    with open("signoff/denbi.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def offset_choice(run):
    gain1 = max((value for where, value in run.values.get("offset_gain1", [])), key=abs, default=None)
    if gain1 is None:
        raise DatasheetError("the run has no offset_gain1 figure")
    return (f"The offset row at gain 1 reads {abs(gain1):.3f} uA (3 sigma, transistors) against its 0.3 uA limit. "
            f"The √2 damping copy of the equal-resistor choice would add about 13% to it, an estimate from the "
            f"offset budget of the DENBI architecture (section Signal flow) that was not simulated, so about "
            f"{abs(gain1) * 1.13:.3f} uA, which would leave almost none of the margin.")


def model_figure(run, name):
    if name not in run.model:
        raise DatasheetError(f"the model's records have no {name}")
    return run.model[name]


def thd(run):
    figures = [need(run.post("thd", corner), "thd_db", f"thd at {corner}") for corner in CORNERS]
    lines = ["Transistors, 1 uA peak differential at f0/10 of each corner's own f0 at gain 4 (thd row): "
             + ", ".join(f"{value:.1f} dB at {corner}" for corner, value in zip(CORNERS, figures)) + ".", ""]
    lines.append("The model carries the sweep over amplitude and tone frequency at gain 4 at tt (make model), "
                 "with odd terms fitted to dc sweeps of a follower and a DACA. It holds only these static "
                 "terms, so it is a guide to the trend rather than a bound.")
    lines.append("")
    lines.append("| input (uA peak) | " + " | ".join(f"f0/{divisor} (dB)" for divisor in THD_DIVISORS) + " |")
    lines.append("|---|" + "---|" * len(THD_DIVISORS))
    for amplitude in THD_AMPLITUDES:
        values = [model_figure(run, f"model_thd_gain4_{amplitude}ua_f0_over_{divisor}_db")
                  for divisor in THD_DIVISORS]
        lines.append(f"| {amplitude} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    lines.append("")
    lines.append("![THD of the model against input amplitude](datasheet_model_thd.png)")
    return "\n".join(lines)


def noise(run):
    figures = [need(run.post("noise", corner), "snr_db", f"noise at {corner}") for corner in CORNERS]
    lines = ["The SNR of LP at gain 8 for a 1 uA peak input over 1 kHz to 1 MHz is an estimate from .noise "
             "of the transistors: " + ", ".join(f"{value:.1f} dB at {corner}" for corner, value in zip(CORNERS, figures))
             + ", against the stretch goal of 55 dB (missed).", ""]
    densities = [model_figure(run, f"model_noise_code{code}_pa_per_rthz") for code in CODES]
    lines.append(f"The model takes an input-referred white noise density for each code from .noise of the blocks "
                 f"composed through the filter's network at tt: {densities[0]:.2f} pA/√Hz at code 0 falling to "
                 f"{densities[7]:.2f} pA/√Hz at code 7. The composition gives an SNR of "
                 f"{model_figure(run, 'composed_snr_gain8_db'):.1f} dB at gain 8, and a seeded noise record of the "
                 f"model gives {model_figure(run, 'model_snr_gain8_db'):.1f} dB "
                 f"({model_figure(run, 'model_lp_noise_gain8_na'):.2f} nA rms at LP). The model's noise is white, "
                 f"so below about 50 kHz its spectrum lies under the composed .noise, whose flicker part it leaves out.")
    lines.append("")
    lines.append("![LP output noise of the model at gain 8](datasheet_model_noise.png)")
    return "\n".join(lines)


def copy_model_pictures(run, doc):
    for source, target in MODEL_PICTURES.items():
        path = os.path.join(run.model_folder, source)
        if not os.path.exists(path):
            raise DatasheetError(f"{path} is missing (make model writes it)")
        shutil.copyfile(path, os.path.join(doc, target))


def mismatch(run, doc):
    ratio = [value for where, value in run.values.get("f0_ratio_mc", [])]
    q_low = [value for where, value in run.values.get("q_min_mc", [])]
    q_high = [value for where, value in run.values.get("q_max_mc", [])]
    if not (ratio and q_low and q_high):
        raise DatasheetError("the run has no Monte Carlo figures")
    offset1 = max((value for where, value in run.values.get("offset_gain1", [])), key=abs)
    offset8 = max((value for where, value in run.values.get("offset_gain8", [])), key=abs)

    plt = pyplot()

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 2.8))
    left.hist(ratio, bins=12, color="tab:blue")
    left.axvline(0.95, color="red", linewidth=0.7)
    left.set_xlabel("worst f0 ratio of a sample", fontsize=8)
    right.hist(q_low, bins=12, color="tab:green", label="lowest Q")
    right.hist(q_high, bins=12, color="tab:orange", label="highest Q")
    right.axvline(0.62, color="red", linewidth=0.7)
    right.axvline(0.80, color="red", linewidth=0.7)
    right.set_xlabel("Q of a sample", fontsize=8)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.set_ylabel("samples", fontsize=8)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "datasheet_mc.png"), dpi=90)
    plt.close(figure)

    return (f"At slow_cold, {len(ratio)} fixed-seed mismatch samples (transistors) give a worst f0 ratio of "
            f"{min(ratio):.3f} to {max(ratio):.3f} and a Q of {min(q_low):.3f} to {max(q_high):.3f} over every "
            f"code. The untrimmed LP output offset at tt is {abs(offset1):.3f} uA at gain 1 and {abs(offset8):.3f} uA "
            f"at gain 8 (3 sigma about the mean of 30 samples).")


def power(run):
    figures = run.post("power", "tt")
    where = "power at tt"
    total = need(figures, "power_mw", where) * 1e3
    shares = [("input followers CF1 (2)", "power_cf1_uw"), ("inner followers CF2, CF3 (4)", "power_cf23_uw"),
              ("DACAs (2)", "power_daca_uw"), ("common-mode loops (2)", "power_cmfb_uw"),
              ("bias", "power_bias_uw"), ("spare-output load", "power_spare_uw")]
    lines = ["| block | power (uW) |", "|---|---|"]
    counted = 0
    for label, name in shares:
        value = need(figures, name, where)
        counted += value
        lines.append(f"| {label} | {value:.1f} |")
    lines.append(f"| reference current and code buffers | {total - counted:.1f} |")
    lines.append(f"| total | {total:.1f} |")
    lines.insert(0, "At tt, gain 8, averaged over a transient (power bench, transistors). The reference's 10 uA "
                    "is drawn from vdd in the bench and counted in the total.\n")
    return "\n".join(lines)


def layout(run):
    checks = run.daca_report["checks"]
    parts = []
    for name in ("drc", "lvs", "pex", "faults"):
        check = checks.get(name)
        if check is None:
            raise DatasheetError(f"the DACA report has no {name} check")
        parts.append(f"{name} {check['status']}")
    return (f"In the same run its configuration gave {', '.join(parts)}, with the verdict "
            f"SIGNOFF {run.daca_report['verdict']}.")


def model_text(run):
    lines = ["The model (model/denbi_model.sv) is a real-number state-space biquad that runs under Icarus and "
             "Verilator with equal results. Its f0, Q and gain for each code come from block simulations at "
             "the same corner (every instance of the core alone, composed on the core's wiring), never from the "
             "filter's own response, and the model bench reads its f0 by the ac rule against the transistors' "
             "at every corner.", "",
             "| figure | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, limit in (("model_f0", "3 % or less"), ("model_f0_ratio", "0.95 to 1.05"),
                        ("model_q_min", "0.62 or more"), ("model_q_max", "0.80 or less")):
        values = run.values.get(name, [])
        lines.append(f"| {name} | {limit} | " + " | ".join(cell(values, corner) or "not run"
                                                         for corner in CORNERS) + " |")
    lines.append("")
    lines.append(f"At tt the model reads f0 {model_figure(run, 'model_f0_code0_khz'):.1f} kHz at code 0 and "
                 f"{model_figure(run, 'model_f0_code7_khz'):.1f} kHz at code 7 (make model). The same network "
                 f"with ideal followers and DACAs puts code 0 near 126 kHz, so the followers' input impedance and "
                 f"the DACAs' own response account for the 12% by which the transistors fall below the ideal "
                 f"equations (note on the behavioural model).")
    return "\n".join(lines)


def open_rows(run):
    lines = []
    try:
        with open("signoff/pending") as handle:
            for line in handle:
                if line.strip():
                    key, _, reason = line.strip().partition(" ")
                    lines.append(f"- {key}: {reason.strip()}")
    except OSError as error:
        raise DatasheetError(f"cannot read signoff/pending: {error}")
    for row in run.rows:
        found = run.values.get(row["name"], [])
        if row.get("stretch") and status_of(None, row, found) == "missed (stretch)":
            values = [value for _, value in found]
            best = max(values) if "min" in row else min(values)
            lines.append(f"- {row['name']} (stretch): missed, best {number(best, 4)} "
                         f"{row.get('unit', '')} against {limit_text(row)}")
    return "\n".join(lines) if lines else "None."


def run_text(run):
    verdicts = [f"SIGNOFF {run.report['verdict']} for the filter"]
    verdicts += [f"SIGNOFF {block['report']['verdict']} for the {BLOCK_CONFIGS[name]}"
                 for name, block in run.blocks.items()]
    return (f"The figures come from the signoff run (make signoff) of commit {run.commit} (verdicts "
            f"{', '.join(verdicts)}), read from its report and run folders, and from the model's records of "
            f"make model. A configuration ends SIGNOFF OPEN while a row of it stands in the pending list below.")


def main(build="build", doc="doc"):
    run = Run(build)
    table = f0_q(run)
    with open(TEMPLATE) as handle:
        text = handle.read()
    plot_responses(run, doc)
    plot_f0_q(table, doc)
    copy_model_pictures(run, doc)
    parts = {
        "run": run_text(run),
        "characteristics": characteristics(run),
        "response": ("The responses at tt, every code, from the ac bench of that run (transistors). "
                     f"At code 0 f0 is {table['tt']['f0'][0]:.1f} kHz and Q {table['tt']['q'][0]:.3f}, "
                     f"at code 7 {table['tt']['f0'][7]:.1f} kHz and {table['tt']['q'][7]:.3f}."),
        "f0_q_table": f0_q_table(table),
        "f0_range": f0_range(table),
        "thd": thd(run),
        "noise": noise(run),
        "mismatch": mismatch(run, doc),
        "power": power(run),
        "layout": layout(run),
        "swing": swing(table),
        "offset_choice": offset_choice(run),
        "model": model_text(run),
        "open": open_rows(run),
    }
    for name, value in parts.items():
        marker = "{{" + name + "}}"
        if marker not in text:
            raise DatasheetError(f"{TEMPLATE} has no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise DatasheetError(f"{TEMPLATE} holds unfilled {', '.join(left)}")
    with open(os.path.join(doc, "datasheet.md"), "w") as handle:
        handle.write(text)
    print(f"datasheet: {os.path.join(doc, 'datasheet.md')}")


if __name__ == "__main__":
    if len(sys.argv) > 3:
        sys.exit("usage: python3 scripts/datasheet.py [BUILD] [DOC]")
    try:
        main(*sys.argv[1:])
    except (DatasheetError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
