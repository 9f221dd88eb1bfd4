"""In-place gains of the elements that set the f0 ratio and Q.

mismatch_code0.data and mismatch_code7.data hold, for both halves, the
currents that benches/mismatch.sp probes: CF1's output into DACA1 (cf1),
the DACA outputs (daca1, daca2), the currents out of R1 into X2 and out of R2
into X3 (x2, x3), CF2's forward, damping and R1-return outputs (fwd2, damp2,
ret1), CF3's LP, loop and R2-return outputs (lp3, loop3, ret2), the currents
into R1 and R2 at the state nodes (r1, r2) with the voltages across them
(v1r1, v2r2), and the admittances of the state capacitors (c1, c2), with a
p or n suffix, besides lp, bp and hp. Every gain is read at f0 of its code
(the ac bench's rule) and is the mean of the two halves, which is the gain
of the differential signal.

Printed: the gains of DACA1 and DACA2 at code 7 over eight times their
gains at code 0 (daca1_ratio, daca2_ratio), DACA2 over DACA1 at code 7
(daca_pair), CF1's copy into DACA1 (cf1_gain), CF2's forward copy, damping
copy and R1 return (forward_gain, damping_gain, return1_gain), CF3's loop
copy and R2 return (loop_gain, return2_gain), R1 over R2 (r_ratio), C1
over C2 (c_ratio), and f0_ratio, q_code0 and q_code7 from lp.
"""

import numpy as np

from measure import oplog
from measure.ac import Response
from measure.reader import MeasureError, read_table, report

SIGNALS = ["cf1", "daca1", "daca2", "x2", "fwd2", "damp2", "ret1", "r1", "x3", "lp3", "loop3", "ret2", "r2",
           "c1", "c2", "v1r1", "v2r2"]
HALVES = [signal + half for signal in SIGNALS for half in "pn"]


def at(data, name, frequency):
    scale = np.log10(data["frequency"])
    return complex(np.interp(np.log10(frequency), scale, data[name].real)
                   + 1j * np.interp(np.log10(frequency), scale, data[name].imag))


def code_figures(folder, code):
    data = read_table(folder, f"mismatch_code{code}.data", "frequency", complex_vectors=["lp", "bp", "hp"] + HALVES)
    response = Response(data, f"mismatch_code{code}.data")
    f0 = response.f0()
    q = response.magnitude("lp", f0) / response.magnitude("lp", f0 / 100)
    value = {name: at(data, name, f0) for name in HALVES}

    def gain(output, source, sign=1):
        return np.mean([abs(value[output + half] / value[source + half]) * np.sign(
            (sign * value[output + half] / value[source + half]).real) for half in "pn"])

    # the x1 current is the input less the damping and loop currents of the same half
    inputs = {"p": 0.5e-6, "n": -0.5e-6}
    cf1 = np.mean([abs(value["cf1" + half] / (inputs[half] - value["damp2" + half] - value["loop3" + half]))
                   for half in "pn"])
    omega = 2 * np.pi * f0
    figures = {
        "f0": f0, "q": q, "cf1": cf1,
        "daca1": gain("daca1", "cf1", -1), "daca2": gain("daca2", "fwd2", -1),
        "forward": gain("fwd2", "x2"), "damping": gain("damp2", "x2"), "return1": gain("ret1", "r1"),
        "loop": gain("loop3", "x3"), "return2": gain("ret2", "r2"),
        "r1": np.mean([(value["v1r1" + half] / value["r1" + half]).real for half in "pn"]),
        "r2": np.mean([(value["v2r2" + half] / value["r2" + half]).real for half in "pn"]),
        "c1": np.mean([value["c1" + half].imag / omega for half in "pn"]),
        "c2": np.mean([value["c2" + half].imag / omega for half in "pn"]),
    }
    for name in ("daca1", "daca2", "forward", "damping", "return1", "loop", "return2", "r1", "r2", "c1", "c2"):
        if not figures[name] > 0:
            raise MeasureError(f"code {code}: {name} comes out as {figures[name]:.4g}, a probe or a sign is wrong")
    return figures


def measure(folder):
    oplog.check(folder)
    low = code_figures(folder, 0)
    high = code_figures(folder, 7)
    return [
        ("daca1_ratio", high["daca1"] / (8 * low["daca1"])),
        ("daca2_ratio", high["daca2"] / (8 * low["daca2"])),
        ("daca_pair", high["daca2"] / high["daca1"]),
        ("cf1_gain", low["cf1"]),
        ("forward_gain", low["forward"]),
        ("damping_gain", low["damping"]),
        ("return1_gain", low["return1"]),
        ("loop_gain", low["loop"]),
        ("return2_gain", low["return2"]),
        ("r_ratio", low["r1"] / low["r2"]),
        ("c_ratio", low["c1"] / low["c2"]),
        ("f0_ratio", high["f0"] / (8 * low["f0"])),
        ("q_code0", low["q"]),
        ("q_code7", high["q"]),
    ]


if __name__ == "__main__":
    report("mismatch", measure)
