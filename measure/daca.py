"""Current gain of the DACA at 125 kHz at every code, from benches/daca.sp.

daca_code0.data to daca_code7.data hold frequency and the complex currents
ip and in that flow from the two DACA outputs through their probes into the
state nodes, for 0.5 uA into each input in antiphase (1 uA differential).
The gain of a code is (ip - in) / 1 uA at 125 kHz. The gain ratio of code k
is the gain of code k over 1 + k times the gain of code 0, taken between the
complex gains, and its real part is kept, so a code whose output turns round
reads near -1. gain_ratio_worst is the ratio of codes 1 to 7 that lies
farthest from 1, with its side kept. gain_code0 is the magnitude of the gain
of code 0. A run whose operating point fell back to a transient gives no
figures.
"""

import numpy as np

from measure import oplog
from measure.reader import MeasureError, read_table, report

CODES = range(8)
FREQUENCY = 125e3
INPUT = 1e-6


def gain(folder, code):
    filename = f"daca_code{code}.data"
    data = read_table(folder, filename, "frequency", complex_vectors=["ip", "in"], minimum_rows=1)
    rows = np.nonzero(np.isclose(data["frequency"], FREQUENCY, rtol=1e-3))[0]
    if len(rows) != 1:
        raise MeasureError(f"{filename} has no single point at {FREQUENCY:g} Hz")
    row = rows[0]
    value = (data["ip"][row] - data["in"][row]) / INPUT
    if value == 0:
        raise MeasureError(f"{filename}: the differential output current is zero")
    return value


def measure(folder):
    oplog.check(folder)
    gains = {code: gain(folder, code) for code in CODES}
    ratios = [(gains[code] / ((1 + code) * gains[0])).real for code in CODES if code > 0]
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))
    figures = [(f"gain_ratio_code{code}", ratio) for code, ratio in zip(CODES[1:], ratios)]
    figures += [("gain_code0", abs(gains[0])), ("gain_ratio_worst", worst)]
    return figures


if __name__ == "__main__":
    report("daca", measure)
