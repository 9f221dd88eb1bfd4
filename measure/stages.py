"""Phase of every stage of the filter in place, at f0 of the code simulated.

stages.data holds frequency and the complex vectors lp, bp, hp (as in the ac
bench) and, for half p, the current arriving at X1 from the source, the
damping and the loop (x1), the currents into CF1's DACA output (cf1), into
DACA1's output (daca1), into R1 at N1 (r1in), out of R1 into X2 (x2), into
CF2's DACA output (cf2), into DACA2's output (daca2), out of R2 into X3 (x3)
and into CF3's loop output (cf3), and the voltages of N1, N2 and the bottom
plates of their capacitors (n1, z1, n2, z2).

Each stage's phase is that of its output over its input against the ideal
sign (a follower +1, a DACA -A, an integrator 1/sC, a resistor +1), so a lag
is negative. The follower stages include the division of the current at
their input node, the integrators the admittance of the state node but not
the lead, and lead1 and lead2 are the leads of the Rz networks, the phase of
the node voltage over the voltage across the capacitor. f0 is taken from lp
by the ac bench's rule. segment1_rad sums CF1, DACA1, the N1 integrator, R1
and CF2 (the damping loop), segment2_rad sums DACA2, the N2 integrator, R2
and CF3, and lead_product is lead1 times lead2.
"""

import numpy as np

from measure import oplog
from measure.ac import Response
from measure.reader import MeasureError, read_table, report

CURRENTS = ["x1", "cf1", "daca1", "r1in", "x2", "cf2", "daca2", "x3", "cf3"]
VOLTAGES = ["n1", "z1", "n2", "z2"]


def phase_at(values, frequency, f0):
    return float(np.interp(np.log10(f0), np.log10(frequency), np.unwrap(np.angle(values))))


def measure(folder):
    oplog.check(folder)
    data = read_table(folder, "stages.data", "frequency",
                      complex_vectors=["lp", "bp", "hp"] + CURRENTS + VOLTAGES)
    frequency = data["frequency"]
    f0 = Response(data, "stages.data").f0()
    omega = 2j * np.pi * frequency

    stages = {
        "cf1": data["cf1"] / data["x1"],
        "daca1": -data["daca1"] / data["cf1"],
        "int1": (data["n1"] - data["z1"]) * omega / -data["daca1"],
        "r1": data["x2"] / data["n1"],
        "cf2": data["cf2"] / data["x2"],
        "daca2": -data["daca2"] / data["cf2"],
        "int2": (data["n2"] - data["z2"]) * omega / -data["daca2"],
        "r2": data["x3"] / data["n2"],
        "cf3": data["cf3"] / data["x3"],
        "lead1": data["n1"] / (data["n1"] - data["z1"]),
        "lead2": data["n2"] / (data["n2"] - data["z2"]),
    }
    phases = {name: phase_at(values, frequency, f0) for name, values in stages.items()}

    for name, value in phases.items():
        if abs(value) > np.pi / 2:
            raise MeasureError(f"{name} is {np.degrees(value):.0f} degrees off its ideal sign at f0, "
                               f"a probe or a sign is wrong")
    figures = [("stages_f0_khz", f0 / 1e3)]
    figures += [(f"{name}_rad", value) for name, value in phases.items()]
    figures += [
        ("segment1_rad", sum(phases[name] for name in ("cf1", "daca1", "int1", "r1", "cf2"))),
        ("segment2_rad", sum(phases[name] for name in ("daca2", "int2", "r2", "cf3"))),
        ("lead_product", phases["lead1"] * phases["lead2"]),
    ]
    return figures


if __name__ == "__main__":
    report("stages", measure)
