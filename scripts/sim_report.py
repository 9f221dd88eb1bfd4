"""f0, Q and the three passband gains of one code from an ac run, and a plot of its responses."""

import sys

import numpy as np

from measure.ac import Response
from measure.reader import MeasureError, read_table


def main(folder, code, picture):
    filename = f"ac_code{code}.data"
    data = read_table(folder, filename, "frequency", complex_vectors=["lp", "bp", "hp"])
    response = Response(data, filename)
    f0 = response.f0()
    reference = response.magnitude("lp", f0 / 100)
    print(f"code = {code}")
    print(f"f0_khz = {f0 / 1e3:.6g}")
    print(f"q = {response.magnitude('lp', f0) / reference:.6g}")
    print(f"lp_gain_db = {20 * np.log10(reference):.4g}")
    print(f"bp_gain_db = {20 * np.log10(response.magnitude('bp', f0)):.4g}")
    print(f"hp_gain_db = {20 * np.log10(response.magnitude('hp', 4 * f0)):.4g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name in ("lp", "bp", "hp"):
        axis.semilogx(data["frequency"], 20 * np.log10(np.abs(data[name])), label=name.upper())
    axis.axvline(f0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current gain (dB)")
    axis.set_ylim(-60, 6)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    axis.set_title(f"code {code}, f0 {f0 / 1e3:.1f} kHz, schematic cells, extracted DACA")
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"picture: {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 scripts/sim_report.py FOLDER CODE PICTURE")
    try:
        main(sys.argv[1], int(sys.argv[2]), sys.argv[3])
    except MeasureError as error:
        sys.exit(f"sim_report: {error}")
