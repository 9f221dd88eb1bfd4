"""f0, Q and passband of the filter at every code.

ac_code0.data to ac_code7.data hold frequency and the complex vectors lp, bp
and hp, the current into each output pin per differential input current.

f0 of a code is the frequency at which the LP phase lies 90 degrees behind
its phase at f0/100, and Q = |LP(f0)| / |LP(f0/100)|. Phase and log magnitude
are interpolated against log frequency by cubics through four points. The
phase is unwrapped along the sweep, so an LP that starts at 180 degrees gives
the same f0, and it may move at most 60 degrees from one point to the next up
to 10 f0; above that a notch deep in the stop band may turn it freely.
Note that an ideal biquad of Q = 0.707 reads 1.0% above its pole frequency by
this rule, because its phase at f0/100 is already -0.8 degrees. The sweep
must reach from below f0/100 to above 4 f0 at every code.

For the gain A = 1 + code, the f0 ratio of a code is f0(A) / (A f0(1)), and
f0_ratio_worst is the ratio of codes 1 to 7 that lies farthest from 1, with
its side kept. passband_error_db is the worst deviation from 0 dB of LP at
f0/100, BP at f0 and HP at 4 f0 over every code. lp_stopband_db is the
highest LP gain at 10 f0, hp_peak_db the highest HP gain anywhere above f0
in the sweep, and bp_low_db the highest BP gain at f0/100, each over every
code (an ideal section of Q = 0.707 gives -40 dB, 0 dB and -37 dB). The
sweep must then reach 10 f0 too. A run whose operating point fell back to a
transient gives no figures.

The data files also hold n1 and n2, the voltages of N1 and N2 of half p per
differential input current amplitude of 1 uA (0.5 uA into each pin), and
op.data the operating point of vcm and the four state nodes at code 0.
n1_swing_mv and n2_swing_mv are the highest amplitude over frequency and
code, the swing per side at full scale. state_low_v and state_high_v are the
lowest and highest state-node level that the swing reaches from its own
operating point, and vcm_v is vcm.
"""

import os

import numpy as np

from measure import oplog
from measure.reader import MeasureError, read_table, report
from measure.tone import resample

CODES = range(8)
MAXIMUM_PHASE_STEP = np.pi / 3


class Response:
    def __init__(self, data, label):
        self.label = label
        self.frequency = data["frequency"]
        if self.frequency[0] <= 0:
            raise MeasureError(f"{label}: sweep starts at {self.frequency[0]} Hz")
        self.log_frequency = np.log10(self.frequency)
        self.magnitudes = {}
        for name in ("lp", "bp", "hp"):
            magnitude = np.abs(data[name])
            if np.any(magnitude == 0):
                raise MeasureError(f"{label}: {name} is zero at some frequency")
            self.magnitudes[name] = np.log10(magnitude)
        self.lp_phase = np.unwrap(np.angle(data["lp"]))

    def inside(self, frequency):
        return self.frequency[0] <= frequency <= self.frequency[-1]

    def magnitude(self, name, frequency):
        if not self.inside(frequency):
            raise MeasureError(f"{self.label}: {frequency:.4g} Hz is outside the sweep "
                               f"({self.frequency[0]:.4g} Hz to {self.frequency[-1]:.4g} Hz)")
        return 10 ** self.interpolate(self.magnitudes[name], frequency)

    def phase(self, frequency):
        return self.interpolate(self.lp_phase, frequency)

    def interpolate(self, values, frequency):
        points = np.log10(np.atleast_1d(frequency))
        result = resample(self.log_frequency, values, points)
        return result if np.ndim(frequency) else result[0]

    def lag_error(self, frequency):
        # zero where LP lags its own value at frequency/100 by 90 degrees
        return self.phase(frequency) - self.phase(frequency / 100) + np.pi / 2

    def f0(self):
        candidates = self.frequency[self.frequency >= 100 * self.frequency[0]]
        if len(candidates) < 2:
            raise MeasureError(f"{self.label}: sweep spans less than two decades")
        errors = self.lag_error(candidates)
        if errors[0] <= 0:
            raise MeasureError(f"{self.label}: LP already lags 90 degrees at {candidates[0]:.4g} Hz, "
                               f"the sweep must start below f0/100")
        below = np.nonzero(errors <= 0)[0]
        if len(below) == 0:
            raise MeasureError(f"{self.label}: LP never lags 90 degrees within the sweep")

        # bisection in log frequency between the last point ahead and the first behind
        low = np.log10(candidates[below[0] - 1])
        high = np.log10(candidates[below[0]])
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.lag_error(10 ** middle) > 0:
                low = middle
            else:
                high = middle
        f0 = 10 ** (0.5 * (low + high))

        steps = np.abs(np.diff(self.lp_phase))[self.frequency[1:] <= 10 * f0]
        if len(steps) and np.max(steps) > MAXIMUM_PHASE_STEP:
            raise MeasureError(f"{self.label}: LP phase moves more than 60 degrees between points "
                               f"below 10 f0, the sweep is too coarse")
        return f0


# operating-point name of each state node, and the swing that it carries
STATE_NODES = {"dc_n1p": "n1", "dc_n1n": "n1", "dc_n2p": "n2", "dc_n2n": "n2"}


def read_operating_point(folder):
    path = os.path.join(folder, "op.data")
    try:
        with open(path) as data:
            lines = [line.split() for line in data if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path} must hold one line of names and one of values")
    try:
        values = dict(zip(lines[0], (float(word) for word in lines[1])))
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(lines[1])}")
    missing = [name for name in ("dc_vcm",) + tuple(STATE_NODES) if name not in values]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path} holds NaN or infinite values")
    return values


def measure(folder):
    oplog.check(folder)
    levels = read_operating_point(folder)
    swing = {"n1": 0.0, "n2": 0.0}
    f0 = {}
    q = {}
    passband = []
    stopband = []
    hp_peak = []
    bp_low = []
    for code in CODES:
        filename = f"ac_code{code}.data"
        data = read_table(folder, filename, "frequency", complex_vectors=["lp", "bp", "hp", "n1", "n2"])
        response = Response(data, filename)
        for node in swing:
            swing[node] = max(swing[node], float(np.max(np.abs(data[node]))))
        f0[code] = response.f0()
        reference = response.magnitude("lp", f0[code] / 100)
        q[code] = response.magnitude("lp", f0[code]) / reference
        for name, frequency in (("lp", f0[code] / 100), ("bp", f0[code]), ("hp", 4 * f0[code])):
            passband.append(abs(20 * np.log10(response.magnitude(name, frequency))))
        stopband.append(20 * np.log10(response.magnitude("lp", 10 * f0[code])))
        bp_low.append(20 * np.log10(response.magnitude("bp", f0[code] / 100)))
        above = response.frequency > f0[code]
        hp_peak.append(20 * np.max(response.magnitudes["hp"][above]))

    ratios = [f0[code] / ((1 + code) * f0[0]) for code in CODES if code > 0]
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))

    figures = [(f"f0_code{code}_khz", f0[code] / 1e3) for code in CODES]
    figures += [(f"q_code{code}", q[code]) for code in CODES]
    figures += [
        ("f0_gain1_khz", f0[0] / 1e3),
        ("f0_ratio_worst", worst),
        ("q_min", min(q.values())),
        ("q_max", max(q.values())),
        ("passband_error_db", max(passband)),
        ("lp_stopband_db", max(stopband)),
        ("hp_peak_db", max(hp_peak)),
        ("bp_low_db", max(bp_low)),
        ("n1_swing_mv", swing["n1"] * 1e3),
        ("n2_swing_mv", swing["n2"] * 1e3),
        ("vcm_v", levels["dc_vcm"]),
        ("state_low_v", min(levels[node] - swing[state] for node, state in STATE_NODES.items())),
        ("state_high_v", max(levels[node] + swing[state] for node, state in STATE_NODES.items())),
    ]
    return figures


if __name__ == "__main__":
    report("ac", measure)
