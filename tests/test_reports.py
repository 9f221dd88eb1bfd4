import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from mc_report import worst_of  # noqa: E402
from noise_report import shares  # noqa: E402
import numpy as np  # noqa: E402

from guesses import CODES, PREFIX, PROCESSES, expression, fit, kit_internal, level, read_raw, subckt_nets, voltages  # noqa: E402
from measure.reader import MeasureError  # noqa: E402


def sample(ratio, q_low, q_high):
    return {"f0_ratio_worst": ratio, "q_min": q_low, "q_max": q_high}


class WorstSample(unittest.TestCase):
    def test_farthest_ratio_either_side(self):
        # 0.96 is farther from 1 than 1.03, whichever comes first
        for order in ((1, 2), (2, 1)):
            samples = {order[0]: sample(1.03, 0.70, 0.72), order[1]: sample(0.96, 0.69, 0.71)}
            self.assertEqual(worst_of(samples)["f0_ratio_worst"], (0.96, order[1]))

    def test_lowest_q_min_and_highest_q_max(self):
        for order in ((1, 2), (2, 1)):
            samples = {order[0]: sample(1.0, 0.64, 0.75), order[1]: sample(1.0, 0.66, 0.79)}
            worst = worst_of(samples)
            self.assertEqual(worst["q_min"], (0.64, order[0]))
            self.assertEqual(worst["q_max"], (0.79, order[1]))

    def test_no_samples_fails(self):
        with self.assertRaises(MeasureError):
            worst_of({})


class NoiseShares(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as output:
            output.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_sources_in_both_orders(self):
        # the device lines are wrong on purpose, as ngspice-45 prints them for osdi devices
        devices = [("n.xdut.xa.nsg13_lv_pmos", 2e-9), ("n.xdut.xb.nsg13_lv_nmos", 1e-9)]
        for order in (devices, devices[::-1]):
            lines = ["onoise_total = 2.2360679775e-09"]
            for name, value in order:
                lines += [f"onoise_total_{name} = {value * 1.3}", f"onoise_total_{name}_idid = {value * 0.8}",
                          f"onoise_total_{name}_flicker = {value * 0.6}"]
            total, found = shares(self.write("\n".join(lines) + "\n"))
            self.assertEqual(total, 2.2360679775e-9)
            self.assertEqual(set(found), {name for name, _ in devices})
            for name, value in devices:
                self.assertAlmostEqual(found[name] / value, 1, places=9)

    def test_sources_with_spaces_and_repeated_names(self):
        lines = ["onoise_total = 5e-10",
                 "onoise_total_n.xdut.xr1.nr1 = 9e-10",
                 "onoise_total_n.xdut.xr1.nr1_body thermal noise = 3e-10",
                 "onoise_total_n.xdut.xr1.nr1_body 1/f noise = 0",
                 "onoise_total_n.xdut.xm1.nsg13_lv_nmos = 9e-10",
                 "onoise_total_n.xdut.xm1.nsg13_lv_nmos_flicker = 0",
                 "onoise_total_n.xdut.xm1.nsg13_lv_nmos_flicker = 4e-10"]
        total, found = shares(self.write("\n".join(lines) + "\n"))
        self.assertAlmostEqual(found["n.xdut.xr1.nr1"] / 3e-10, 1, places=9)
        self.assertAlmostEqual(found["n.xdut.xm1.nsg13_lv_nmos"] / 4e-10, 1, places=9)

    def test_sources_short_of_the_total_fail(self):
        lines = ["onoise_total = 1e-09", "onoise_total_n.x1.nsg13_lv_pmos = 1e-9",
                 "onoise_total_n.x1.nsg13_lv_pmos_idid = 5e-10"]
        with self.assertRaises(MeasureError):
            shares(self.write("\n".join(lines) + "\n"))

    def test_missing_total_fails(self):
        path = self.write("onoise_total_n.x1.nsg13_lv_pmos = 1e-9\nonoise_total_n.x1.nsg13_lv_pmos_id = 1e-9\n")
        with self.assertRaises(MeasureError):
            shares(path)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            shares(self.write("onoise_total = 3e-09\nonoise_total_n.x1 = abc\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            shares("/nonexistent/noise_shares.txt")


RAW = """Title: ramp
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.xcore.n1p)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t3.99e-04
\t5.0e-01
\t-1.0e-04
 1\t4.00e-04
\t5.4e-01
\t-2.0e-04
"""


# an operating point as ngspice writes it with 'write' after 'op': one point, a voltage and a current
OP_RAW = """Title: op
Plotname: Operating Point
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(xdut.xcore.n1p)\tvoltage
\t1\tv(xdut.xcore.xdaca1.a_1_2#)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t5.4e-01
\t3.0e-01
\t-1.0e-04
"""


def last_point(path):
    names, points = read_raw(path)
    return voltages(names, points[-1])


class RampPoint(unittest.TestCase):
    def write(self, text, suffix=".raw"):
        handle, path = tempfile.mkstemp(suffix=suffix)
        with os.fdopen(handle, "w") as output:
            output.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_last_point_voltages_only(self):
        self.assertEqual(last_point(self.write(RAW)), {"xdut.xcore.n1p": 0.54})

    def test_cut_off_point_fails(self):
        with self.assertRaises(SystemExit):
            last_point(self.write(RAW.rsplit("\n", 2)[0] + "\n"))

    def test_kit_internal_nodes(self):
        self.assertFalse(kit_internal("xdut.xcore.xcf1p.g"))
        self.assertTrue(kit_internal("xdut.xcore.xcf1p.xmp1.nsg13_lv_pmos.di"))
        self.assertTrue(kit_internal("xdut.xcore.xr1p1.nr1.i1"))
        self.assertFalse(kit_internal("inp"))

    def test_operating_point_voltages_only(self):
        self.assertEqual(last_point(self.write(OP_RAW)), {"xdut.xcore.n1p": 0.54})

    def test_operating_point_cut_off_fails(self):
        with self.assertRaises(SystemExit):
            last_point(self.write(OP_RAW.rsplit("\n", 2)[0] + "\n"))

    def test_code_level(self):
        self.assertEqual(level([0.5] * 8), "0.50000")
        text = level([0.1 * code for code in range(8)])
        self.assertTrue(text.startswith("(code<0.5?0.00000:(code<1.5?0.10000:"))
        self.assertTrue(text.endswith(":0.70000)))))))"))

    def test_subcircuit_nets(self):
        text = ("* cells\n.subckt other a b\nr1 a hidden 1k\n.ends\n.subckt daca inp outp vss\n"
                "X1 outp g pu2p vss sg13_lv_nmos w=1u\n+ l=1u\nC1 pu2p vss 1.5e-15\nXU1 g inp vss daca_unit\n.ends\n")
        self.assertEqual(subckt_nets(self.write(text, ".spice"), "daca"),
                         {"inp", "outp", "vss", "g", "pu2p"})


# a node whose level differs by process and code and moves with supply and temperature
LEVELS = {"tt": 0.40, "ss": 0.46, "ff": 0.35, "sf": 0.43, "fs": 0.38}


def synthetic(process, vdd, code, temp):
    dv, dt = vdd - 1.2, temp - 27
    return LEVELS[process] + 0.01 * code + 0.5 * dv - 1e-3 * dt + 2e-6 * dt * dt + 3e-4 * dv * dt


class Fit(unittest.TestCase):
    def data(self):
        return {(process, vdd, code): {temp: {PREFIX + "n": synthetic(process, vdd, code, temp)}
                                       for temp in (-40, -6.5, 27, 56, 85)}
                for process in PROCESSES for vdd in (1.08, 1.2, 1.32) for code in CODES}

    def test_known_answer(self):
        coefficients, worst = fit("n", self.data())
        self.assertLess(worst, 1e-9)
        for process, expected in LEVELS.items():
            levels = coefficients[process][:len(CODES)]
            np.testing.assert_allclose(levels, [expected + 0.01 * code for code in CODES], atol=1e-9)
            np.testing.assert_allclose(coefficients[process][len(CODES):], [0.5, -1e-3, 2e-6, 3e-4], atol=1e-9)

    def test_branches_by_process(self):
        coefficients, _ = fit("n", self.data())
        text = expression(coefficients)
        for condition, process in (("sg13g2_lv_nmos_toxo>1.03?", "ss"), ("sg13g2_lv_nmos_toxo<0.97?", "ff"),
                                   ("sg13g2_lv_pmos_toxo<0.99?", "sf"), ("sg13g2_lv_pmos_toxo>1.01?", "fs")):
            branch = text.split(condition, 1)[1]
            self.assertTrue(branch.startswith(f"(code<0.5?{LEVELS[process]:.5f}:"), (condition, branch[:40]))
        self.assertTrue(text.split(":", 1)[0].endswith(">1.03?(code<0.5?0.46000"))
        tt = f"(code<0.5?{LEVELS['tt']:.5f}:"
        self.assertEqual(text.count(tt), 1)
        self.assertGreater(text.index(tt), text.index("sg13g2_lv_pmos_toxo>1.01?"))

    def test_missing_node_fails(self):
        data = self.data()
        del data[("ff", 1.2, 3)][27][PREFIX + "n"]
        with self.assertRaises(KeyError):
            fit("n", data)


if __name__ == "__main__":
    unittest.main()
