import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_data(path, scale, columns):
    names = [scale[0]]
    blocks = [np.asarray(scale[1], dtype=float)[:, None]]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks.append(np.column_stack([values.real, values.imag]))
        else:
            names.append(name)
            blocks.append(values[:, None])
    table = np.hstack(blocks)
    with open(path, "w") as data:
        data.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in table:
            data.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def write_log(folder, values):
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write("Circuit: test\n")
        for name, value in values.items():
            log.write(f"{name} = {value!r}\n")


def run_measure(module, folder):
    # one BLAS thread, because numpy's idle threads spin on a shared machine
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", folder],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class FolderTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="measure_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertFails(self, module, word):
        code, figures, message = run_measure(module, self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(word, message)

    def measured(self, module):
        code, figures, message = run_measure(module, self.folder)
        self.assertEqual(code, 0, message)
        return figures


# analytic biquads with unity passbands, x = f / f0
def lowpass(x, q):
    return 1 / (1 - x ** 2 + 1j * x / q)


def bandpass(x, q):
    return (1j * x / q) / (1 - x ** 2 + 1j * x / q)


def highpass(x, q):
    return -x ** 2 / (1 - x ** 2 + 1j * x / q)


def expected_f0(pole, q):
    """Frequency where the analytic LP lags its phase at f/100 by 90 degrees, by plain bisection."""
    def lag(f):
        return np.angle(lowpass(f / pole, q)) - np.angle(lowpass(f / pole / 100, q)) + np.pi / 2
    low, high = pole / 2, pole * 2
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if lag(middle) > 0 else (low, middle)
    return low


def expected_q(pole, q):
    f0 = expected_f0(pole, q)
    return abs(lowpass(f0 / pole, q)) / abs(lowpass(f0 / pole / 100, q))


class AcTest(FolderTest):
    frequency = np.logspace(2, 8, 601)

    def write_codes(self, poles, qs, lp_gain=None, bp_gain=None, hp_gain=None, n2_swing=None,
                    levels=(0.6, 0.6, 0.61, 0.59, 0.6)):
        write_log(self.folder, {})
        for code in range(8):
            x = self.frequency / poles[code]
            write_data(os.path.join(self.folder, f"ac_code{code}.data"), ("frequency", self.frequency), [
                ("lp", (lp_gain or {}).get(code, 1) * lowpass(x, qs[code])),
                ("bp", (bp_gain or {}).get(code, 1) * bandpass(x, qs[code])),
                ("hp", (hp_gain or {}).get(code, 1) * highpass(x, qs[code])),
                ("n1", 0.09 * bandpass(x, qs[code])),
                ("n2", (n2_swing or {}).get(code, 0.18) * lowpass(x, qs[code])),
            ])
        names = ("dc_vcm", "dc_n1p", "dc_n1n", "dc_n2p", "dc_n2n")
        with open(os.path.join(self.folder, "op.data"), "w") as data:
            data.write("b0 " + " ".join(names) + "\n")
            data.write("0 " + " ".join(f"{value:.6e}" for value in levels) + "\n")

    def nominal(self):
        return [125e3 * (1 + code) for code in range(8)], [1 / math.sqrt(2)] * 8

    def test_known_biquads(self):
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        figures = self.measured("ac")
        for code in range(8):
            f0 = expected_f0(poles[code], qs[code])
            self.assertAlmostEqual(figures[f"f0_code{code}_khz"] / (f0 / 1e3), 1, delta=1e-5)
            self.assertAlmostEqual(figures[f"q_code{code}"] / expected_q(poles[code], qs[code]), 1, delta=1e-5)
        # the rule reads 1.0% above the pole frequency at Q = 0.707
        self.assertAlmostEqual(figures["f0_gain1_khz"], 126.25, delta=0.05)
        self.assertAlmostEqual(figures["f0_ratio_worst"], 1, delta=1e-4)
        self.assertAlmostEqual(figures["q_min"], figures["q_max"], delta=1e-4)
        hp_error = -20 * math.log10(abs(highpass(4 * expected_f0(1, qs[0]), qs[0])))
        self.assertAlmostEqual(figures["passband_error_db"], hp_error, delta=2e-3)

    def test_inverted_lowpass(self):
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        reference = self.measured("ac")
        self.write_codes(poles, qs, lp_gain={code: -1 for code in range(8)})
        figures = self.measured("ac")
        for name, value in reference.items():
            self.assertAlmostEqual(figures[name], value, delta=1e-6 * max(1, abs(value)), msg=name)

    def test_worst_ratio_and_q_in_both_orders(self):
        for high_code, low_code in ((3, 5), (5, 3)):
            poles, qs = self.nominal()
            poles[high_code] *= 1.03
            poles[low_code] *= 0.96
            qs[high_code] = 0.78
            qs[low_code] = 0.65
            self.write_codes(poles, qs)
            figures = self.measured("ac")
            reference = expected_f0(poles[0], qs[0])
            worst = expected_f0(poles[low_code], qs[low_code]) / ((1 + low_code) * reference)
            self.assertAlmostEqual(worst, 0.96, delta=0.01)
            self.assertAlmostEqual(figures["f0_ratio_worst"], worst, delta=1e-4)
            self.assertAlmostEqual(figures["q_min"], figures[f"q_code{low_code}"])
            self.assertAlmostEqual(figures["q_max"], figures[f"q_code{high_code}"])
            self.assertAlmostEqual(figures["q_min"], expected_q(poles[low_code], 0.65), delta=1e-5)
            self.assertAlmostEqual(figures["q_max"], expected_q(poles[high_code], 0.78), delta=1e-5)

            # the same codes with the ratios on the other side of 1
            poles, qs = self.nominal()
            poles[high_code] *= 0.97
            poles[low_code] *= 1.04
            self.write_codes(poles, qs)
            figures = self.measured("ac")
            self.assertAlmostEqual(figures["f0_ratio_worst"], 1.04, delta=1e-3)

    def test_passband_worst_in_both_orders(self):
        poles, qs = self.nominal()
        hp_loss = abs(highpass(4 * expected_f0(1, qs[0]), qs[0]))
        for bp, hp in ((1.1, 0.9), (0.9, 1.1)):
            self.write_codes(poles, qs, bp_gain={1: bp}, hp_gain={4: hp})
            figures = self.measured("ac")
            expected = max(abs(20 * math.log10(bp)), abs(20 * math.log10(hp * hp_loss)))
            self.assertAlmostEqual(figures["passband_error_db"], expected, delta=2e-3)

    def test_state_swing_and_levels(self):
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        figures = self.measured("ac")
        # bp peaks at 1 at f0, and lp of Q = 0.707 at 1 at low frequency
        self.assertAlmostEqual(figures["n1_swing_mv"], 90, delta=0.1)
        self.assertAlmostEqual(figures["n2_swing_mv"], 180, delta=0.1)
        self.assertAlmostEqual(figures["vcm_v"], 0.6)
        self.assertAlmostEqual(figures["state_low_v"], 0.59 - figures["n2_swing_mv"] / 1e3, delta=1e-6)
        self.assertAlmostEqual(figures["state_high_v"], 0.60 + figures["n2_swing_mv"] / 1e3, delta=1e-6)

    def test_state_swing_worst_code_in_both_orders(self):
        poles, qs = self.nominal()
        for high, low in ((2, 6), (6, 2)):
            self.write_codes(poles, qs, n2_swing={high: 0.25, low: 0.12})
            figures = self.measured("ac")
            self.assertAlmostEqual(figures["n2_swing_mv"], 250, delta=0.1)

    def test_missing_operating_point(self):
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        os.remove(os.path.join(self.folder, "op.data"))
        self.assertFails("ac", "op.data")

    def test_garbled_operating_point(self):
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        with open(os.path.join(self.folder, "op.data"), "w") as data:
            data.write("b0 dc_vcm dc_n1p dc_n1n dc_n2p\n0 0.6 0.6 0.6 0.6\n")
        self.assertFails("ac", "dc_n2n")

    def test_missing_file(self):
        self.write_codes(*self.nominal())
        os.remove(os.path.join(self.folder, "ac_code4.data"))
        self.assertFails("ac", "ac_code4.data")

    def test_stop_band_and_peaks(self):
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        figures = self.measured("ac")
        f0 = expected_f0(1, qs[0])
        self.assertAlmostEqual(figures["lp_stopband_db"], 20 * math.log10(abs(lowpass(10 * f0, qs[0]))), delta=0.01)
        self.assertAlmostEqual(figures["lp_stopband_db"], -40, delta=0.3)
        self.assertAlmostEqual(figures["bp_low_db"], 20 * math.log10(abs(bandpass(f0 / 100, qs[0]))), delta=0.01)
        self.assertAlmostEqual(figures["hp_peak_db"], 0, delta=0.01)

    def test_worst_stop_band_and_peaks_in_both_orders(self):
        poles, qs = self.nominal()
        for high, low in ((2, 6), (6, 2)):
            flat = 0.03 * np.exp(-1j * 0.2)
            self.write_codes(poles, qs, lp_gain={high: 1 + flat * (1 - self.frequency ** 2 / poles[high] ** 2
                                                                  + 1j * self.frequency / poles[high] / qs[high]),
                                                low: 0.5},
                             hp_gain={high: 1.2, low: 1.1}, bp_gain={low: 3, high: 2})
            figures = self.measured("ac")
            # the flat part moves f0 of that code by well under 1%, which the tolerance covers
            f0_high = expected_f0(poles[high], qs[high])
            expected = 20 * math.log10(abs(lowpass(10 * f0_high / poles[high], qs[high]) + flat))
            self.assertAlmostEqual(figures["lp_stopband_db"], expected, delta=0.3)
            self.assertGreater(expected, -34)
            self.assertAlmostEqual(figures["hp_peak_db"], 20 * math.log10(1.2), delta=0.01)
            f0 = expected_f0(1, qs[0])
            self.assertAlmostEqual(figures["bp_low_db"], 20 * math.log10(3 * abs(bandpass(f0 / 100, qs[0]))),
                                   delta=0.01)

    def test_transient_operating_point(self):
        self.write_codes(*self.nominal())
        with open(os.path.join(self.folder, "run.log"), "a") as log:
            log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
        self.assertFails("ac", "transient")

    def test_missing_log(self):
        self.write_codes(*self.nominal())
        os.remove(os.path.join(self.folder, "run.log"))
        self.assertFails("ac", "run.log")

    def test_garbled_files(self):
        path = os.path.join(self.folder, "ac_code2.data")
        damages = [
            ("a word", lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]),
            ("a short row", lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]),
            ("a NaN", lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:]),
            ("header only", lambda lines: lines[:1]),
            ("lp as a real vector", lambda lines: [line.split(None, 2)[0] + " " + line.split(None, 2)[2]
                                                   for line in lines]),
        ]
        for label, damage in damages:
            with self.subTest(label):
                self.write_codes(*self.nominal())
                with open(path) as data:
                    lines = data.read().splitlines()
                with open(path, "w") as data:
                    data.write("\n".join(damage(lines)) + "\n")
                self.assertFails("ac", "ac_code2.data")

    def test_coarse_sweep(self):
        self.frequency = np.logspace(2, 8, 13)
        self.write_codes(*self.nominal())
        self.assertFails("ac", "too coarse")

    def test_notch_far_above_f0(self):
        # a deep notch turns the phase by 180 degrees between two points at 30 MHz, far above
        # every f0; the figures must be those of the plain biquads
        poles, qs = self.nominal()
        self.write_codes(poles, qs)
        plain = self.measured("ac")
        x = self.frequency / 30e6
        notch = (1 - x ** 2) / (1 - x ** 2 + 1j * x / 50)
        self.write_codes(poles, qs, lp_gain=dict.fromkeys(range(8), notch))
        figures = self.measured("ac")
        for name in ("f0_ratio_worst", "q_min", "q_max", "f0_gain1_khz"):
            self.assertAlmostEqual(figures[name] / plain[name], 1, delta=1e-3)

    def test_sweep_must_reach_f0_over_100(self):
        self.frequency = np.logspace(3.5, 8, 451)
        self.write_codes(*self.nominal())
        self.assertFails("ac", "f0/100")


class ThdTest(FolderTest):
    tone = 50e3

    def write_tone(self, amplitude, harmonics, start_periods=3, periods=5, step_fraction=1 / 60, seed=1):
        period = 1 / self.tone
        random = np.random.default_rng(seed)
        steps = period * step_fraction * random.uniform(0.3, 1.0, size=20000)
        time = np.concatenate(([0], np.cumsum(steps)))
        time = time[time < (start_periods + periods + 1) * period]
        signal = 0.2e-6 + amplitude * np.sin(2 * np.pi * self.tone * time + 0.3)
        for order, level_db in harmonics.items():
            signal += amplitude * 10 ** (level_db / 20) * np.cos(2 * np.pi * order * self.tone * time + order)
        write_data(os.path.join(self.folder, "thd.data"), ("time", time), [("lp", signal)])
        return {"tone_hz": self.tone, "thd_from_s": start_periods * period,
                "thd_to_s": (start_periods + periods) * period}

    def test_known_harmonics_on_uneven_steps(self):
        write_log(self.folder, self.write_tone(1e-6, {2: -40, 3: -50}))
        figures = self.measured("thd")
        expected = 20 * math.log10(math.hypot(10 ** (-40 / 20), 10 ** (-50 / 20)))
        self.assertAlmostEqual(figures["thd_db"], expected, delta=0.05)
        self.assertAlmostEqual(figures["fundamental_ua"], 1.0, delta=1e-3)

    def test_amplitude_and_order_scale(self):
        write_log(self.folder, self.write_tone(2.5e-6, {10: -30}))
        figures = self.measured("thd")
        self.assertAlmostEqual(figures["thd_db"], -30, delta=0.05)
        self.assertAlmostEqual(figures["fundamental_ua"], 2.5, delta=2.5e-3)

    def test_window_of_broken_periods(self):
        values = self.write_tone(1e-6, {2: -40})
        values["thd_to_s"] += 0.5 / self.tone
        write_log(self.folder, values)
        self.assertFails("thd", "whole number")

    def test_missing_log_value(self):
        values = self.write_tone(1e-6, {2: -40})
        del values["thd_to_s"]
        write_log(self.folder, values)
        self.assertFails("thd", "thd_to_s")

    def test_coarse_step(self):
        write_log(self.folder, self.write_tone(1e-6, {2: -40}, step_fraction=1 / 20))
        self.assertFails("thd", "time step")

    def test_window_past_the_record(self):
        write_log(self.folder, self.write_tone(1e-6, {2: -40}, periods=8))
        os.replace(os.path.join(self.folder, "thd.data"), os.path.join(self.folder, "full.data"))
        self.write_tone(1e-6, {2: -40}, periods=5)
        self.assertFails("thd", "outside the record")

    def test_missing_data(self):
        write_log(self.folder, self.write_tone(1e-6, {2: -40}))
        os.remove(os.path.join(self.folder, "thd.data"))
        self.assertFails("thd", "thd.data")


class SettleTest(FolderTest):
    ramp_end = 10e-6
    target = 0.6
    time = np.arange(0, 80e-6, 5e-9)

    def decay(self, tau, initial):
        return initial * np.exp(-np.clip(self.time - self.ramp_end, 0, None) / tau)

    def write(self, vcm, nodes):
        write_data(os.path.join(self.folder, "startup.data"), ("time", self.time),
                   [("vcm", vcm)] + [(name, nodes[name]) for name in ("n1p", "n1n", "n2p", "n2n")])
        write_log(self.folder, {"ramp_end_s": self.ramp_end, "vcm_target_v": self.target})

    def test_known_settling_in_both_orders(self):
        # vcm starts 0.3 V low and n2p 0.1 V below vcm, so they enter their bands at tau ln 10 and tau ln 5
        for vcm_tau, node_tau in ((2e-6, 5e-6), (8e-6, 1e-6)):
            vcm = self.target - self.decay(vcm_tau, 0.3)
            nodes = {name: vcm + self.decay(1e-6, 0.05) for name in ("n1p", "n1n", "n2n")}
            nodes["n2p"] = vcm - self.decay(node_tau, 0.1)
            self.write(vcm, nodes)
            expected = max(vcm_tau * math.log(10), node_tau * math.log(5))
            self.assertAlmostEqual(self.measured("settle")["settle_us"], expected * 1e6, delta=0.01)

    def test_settled_at_ramp_end(self):
        vcm = np.full_like(self.time, self.target + 0.01)
        self.write(vcm, {name: vcm + 0.005 for name in ("n1p", "n1n", "n2p", "n2n")})
        self.assertEqual(self.measured("settle")["settle_us"], 0)

    def test_vcm_stuck_low(self):
        vcm = np.zeros_like(self.time)
        self.write(vcm, {name: vcm for name in ("n1p", "n1n", "n2p", "n2n")})
        self.assertFails("settle", "vcm")

    def test_late_glitch(self):
        vcm = np.full_like(self.time, self.target)
        nodes = {name: vcm - self.decay(1e-6, 0.1) for name in ("n1p", "n1n", "n2p", "n2n")}
        glitch = (self.time > 39.9999e-6) & (self.time < 41.0001e-6)
        nodes["n1n"] = nodes["n1n"] + np.where(glitch, 0.04, 0)
        self.write(vcm, nodes)
        figures = self.measured("settle")
        # the glitch ends between the samples at 41 us and 41.005 us
        self.assertAlmostEqual(figures["settle_us"], 41.0025 - 10, delta=0.003)

    def test_node_off_at_the_end(self):
        vcm = np.full_like(self.time, self.target)
        nodes = {name: vcm.copy() for name in ("n1p", "n1n", "n2p", "n2n")}
        nodes["n2n"] = vcm + 0.025
        self.write(vcm, nodes)
        self.assertFails("settle", "n2n")

    def test_record_ends_before_the_ramp(self):
        vcm = np.full_like(self.time, self.target)
        self.write(vcm, {name: vcm for name in ("n1p", "n1n", "n2p", "n2n")})
        write_log(self.folder, {"ramp_end_s": 100e-6, "vcm_target_v": self.target})
        self.assertFails("settle", "ramp end")

    def test_missing_column(self):
        vcm = np.full_like(self.time, self.target)
        write_data(os.path.join(self.folder, "startup.data"), ("time", self.time),
                   [("vcm", vcm), ("n1p", vcm), ("n1n", vcm), ("n2p", vcm)])
        write_log(self.folder, {"ramp_end_s": self.ramp_end, "vcm_target_v": self.target})
        self.assertFails("settle", "n2n")


class FunctionTest(FolderTest):
    tone = 250e3
    references = {0: 0.2, 7: 0.98}

    def write(self, before, after, reads=None, drop=None, references=None):
        period = 1 / self.tone
        time = np.arange(0, 13 * period, period / 200)
        source = 1e-6 * np.sin(2 * np.pi * self.tone * time)
        gain = np.where(time < 6 * period, before, after)
        output = 0.1e-6 + gain * 1e-6 * np.sin(2 * np.pi * self.tone * time - 0.2)
        code = np.where(time < 6 * period, 0.0, 7.0)
        columns = {"iin": source, "lp": output, "code_register": code, "code_daca1": code.copy(),
                   "code_daca2": code.copy()}
        for name, change in (reads or {}).items():
            columns[name] = change(time, columns[name])
        if drop in columns:
            del columns[drop]
        write_data(os.path.join(self.folder, "function.data"), ("time", time), list(columns.items()))

        for code, magnitude in (references or self.references).items():
            if f"reference_code{code}" != drop:
                write_data(os.path.join(self.folder, f"reference_code{code}.data"), ("frequency", [self.tone]),
                           [("lp", [magnitude * np.exp(-1.1j)])])
        values = {"tone_hz": self.tone, "before_from_s": 2 * period, "before_to_s": 5 * period,
                  "after_from_s": 8 * period, "after_to_s": 12 * period}
        values.pop(drop, None)
        write_log(self.folder, values)

    def test_known_gains_against_their_references(self):
        self.write(0.18, 0.97)
        figures = self.measured("function")
        self.assertAlmostEqual(figures["lp_gain_before_db"], 20 * math.log10(0.18), delta=1e-3)
        self.assertAlmostEqual(figures["lp_gain_after_db"], 20 * math.log10(0.97), delta=1e-3)
        self.assertAlmostEqual(figures["lp_reference_code0_db"], 20 * math.log10(0.2), delta=1e-4)
        self.assertAlmostEqual(figures["lp_reference_code7_db"], 20 * math.log10(0.98), delta=1e-4)
        self.assertEqual(figures["code_before"], 0)
        self.assertEqual(figures["code_after"], 7)
        self.assertAlmostEqual(figures["lp_gain_error_db"], 20 * math.log10(0.2 / 0.18), delta=1e-3)

    def test_worst_window_in_both_orders(self):
        for before, after, error in ((0.18, 0.97, 20 * math.log10(0.2 / 0.18)),
                                     (0.199, 0.85, 20 * math.log10(0.98 / 0.85))):
            self.write(before, after)
            self.assertAlmostEqual(self.measured("function")["lp_gain_error_db"], error, delta=1e-3)

    def test_inverted_output_matches_its_reference(self):
        self.write(-0.2, -0.98)
        self.assertAlmostEqual(self.measured("function")["lp_gain_error_db"], 0, delta=1e-3)

    def test_code_held_at_0_fails(self):
        # the filter stays at code 0 after the load, and a daca's inverters read 0
        self.write(0.2, 0.2, reads={"code_daca1": lambda time, code: 0 * code})
        figures = self.measured("function")
        self.assertAlmostEqual(figures["code_after"], 0)
        self.assertAlmostEqual(figures["lp_gain_error_db"], 20 * math.log10(8), delta=1e-3)

    def test_wrong_read_back_fails_with_right_gains(self):
        period = 1 / self.tone
        glitch = lambda time, code: np.where(np.abs(time - 10 * period) < period / 300, 6.0, code)
        early = lambda time, code: np.where(time > 4 * period, 7.0, code)
        for name, change, read, error in (("code_register", glitch, 6, 20 * math.log10(8 / 7)),
                                          ("code_daca2", early, 7, 20 * math.log10(8))):
            self.write(0.2, 0.98, reads={name: change})
            figures = self.measured("function")
            self.assertAlmostEqual(figures["code_before" if read == 7 else "code_after"], read)
            self.assertAlmostEqual(figures["lp_gain_error_db"], error, delta=1e-3)
            self.assertGreater(figures["lp_gain_error_db"], 1.0)

    def test_worst_read_back_in_both_orders(self):
        period = 1 / self.tone
        low = lambda time, code: np.where(time > 6 * period, 6.5, code)
        lower = lambda time, code: np.where(time > 6 * period, 6.0, code)
        for reads in ({"code_daca1": low, "code_daca2": lower}, {"code_daca1": lower, "code_daca2": low}):
            self.write(0.2, 0.98, reads=reads)
            figures = self.measured("function")
            self.assertAlmostEqual(figures["code_after"], 6.0)
            self.assertAlmostEqual(figures["lp_gain_error_db"], 20 * math.log10(8 / 7), delta=1e-3)

    def test_missing_window(self):
        self.write(0.2, 0.98, drop="after_to_s")
        self.assertFails("function", "after_to_s")

    def test_missing_read_back(self):
        self.write(0.2, 0.98, drop="code_daca2")
        self.assertFails("function", "code_daca2")

    def test_missing_reference(self):
        self.write(0.2, 0.98, drop="reference_code7")
        self.assertFails("function", "reference_code7.data")

    def test_reference_off_the_tone(self):
        self.write(0.2, 0.98)
        write_data(os.path.join(self.folder, "reference_code0.data"), ("frequency", [240e3]), [("lp", [0.2 + 0j])])
        self.assertFails("function", "reference_code0.data")

    def test_garbled_reference(self):
        self.write(0.2, 0.98)
        with open(os.path.join(self.folder, "reference_code7.data"), "a") as data:
            data.write(" 2.5000000000e+05 see the log\n")
        self.assertFails("function", "reference_code7.data")

    def test_garbled_read_back(self):
        self.write(0.2, 0.98, reads={"code_register": lambda time, code: code - 9})
        self.assertFails("function", "no code")


class StbTest(FolderTest):
    deck = os.path.join(CASES, "stb_two_pole.sp")

    def simulate(self, replacements=()):
        with open(self.deck) as source:
            text = source.read()
        for old, new in replacements:
            self.assertIn(old, text)
            text = text.replace(old, new)
        with open(os.path.join(self.folder, "deck.sp"), "w") as deck:
            deck.write(text)
        with open(os.path.join(self.folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=60,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=self.folder))
        self.assertEqual(result.returncode, 0)

    @staticmethod
    def analytic(output_capacitance):
        """Phase margin and crossing of the loops in the deck, from their element values."""
        load = 10e3
        def gain(f):
            s = 2j * math.pi * f
            return 100 / (1 + s * 100e3 * 1.5915e-9) * 1e-3 * load / (1 + s * load * (output_capacitance + 5.9e-12))
        low, high = 1e3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
        return 180 + math.degrees(np.angle(gain(low))), low

    def test_two_pole_loops(self):
        self.simulate()
        figures = self.measured("stb")
        for loop, capacitance in (("one", 10e-12), ("two", 40e-12)):
            margin, crossing = self.analytic(capacitance)
            self.assertAlmostEqual(figures[f"{loop}_pm_deg"], margin, delta=1.0)
            self.assertAlmostEqual(figures[f"{loop}_fc_hz"] / crossing, 1, delta=0.02)
        self.assertAlmostEqual(self.analytic(10e-12)[0], 51.9, delta=0.2)
        self.assertEqual(figures["worst_pm_deg"], figures["two_pm_deg"])

    def test_worst_loop_in_the_other_order(self):
        self.simulate([(".param c_one=10p c_two=40p", ".param c_one=40p c_two=10p")])
        figures = self.measured("stb")
        self.assertEqual(figures["worst_pm_deg"], figures["one_pm_deg"])
        self.assertAlmostEqual(figures["one_pm_deg"], self.analytic(40e-12)[0], delta=1.0)

    def test_probe_entered_the_wrong_way(self):
        # forward and return exchanged: the probe then reads a loop gain near -0.5, with no crossing
        self.simulate([
            ("vprobe_one return_one forward_one", "vprobe_one forward_one return_one"),
            ("iprobe_one 0 return_one", "iprobe_one 0 forward_one"),
            ("let forward_v = ac1.v(forward_one)", "let forward_v = ac1.v(return_one)"),
            ("let return_v = ac1.v(return_one)", "let return_v = ac1.v(forward_one)"),
        ])
        self.assertFails("stb", "stb_one.data")

    def test_probe_source_reversed(self):
        self.simulate([("vprobe_one return_one forward_one", "vprobe_one forward_one return_one")])
        self.assertFails("stb", "return_v - forward_v")

    def test_group_names_a_missing_loop(self):
        self.simulate([("echo stb_group worst_pm_deg one two", "echo stb_group worst_pm_deg one three")])
        self.assertFails("stb", "three")

    def test_no_loop_files(self):
        write_log(self.folder, {})
        self.assertFails("stb", "stb_NAME.data")


if __name__ == "__main__":
    unittest.main()


class StagesTest(FolderTest):
    frequency = np.logspace(3, 7.3, 400)
    pole = 900e3
    # single-pole lags of each stage, and zeros of the two leads, in Hz
    poles = {"cf1": 10e6, "daca1": 30e6, "cf2": 12e6, "daca2": 35e6, "cf3": 14e6}
    zeros = {"lead1": 5e6, "lead2": 7e6}

    def write_stages(self, daca_sign=-1, drop=None):
        f = self.frequency
        jw = 2j * np.pi * f
        lag = {name: 1 / (1 + 1j * f / fp) for name, fp in self.poles.items()}
        lead = {name: 1 + 1j * f / fz for name, fz in self.zeros.items()}
        x1 = 0.3e-6 * np.exp(0.4j) * np.ones_like(f)
        cf1 = x1 * lag["cf1"]
        daca1 = daca_sign * 8 * cf1 * lag["daca1"]
        capacitor1 = -daca1 / (jw * 5e-12)
        n1 = capacitor1 * lead["lead1"]
        x2 = n1 / 180e3
        cf2 = x2 * lag["cf2"]
        daca2 = daca_sign * 8 * cf2 * lag["daca2"]
        capacitor2 = -daca2 / (jw * 5e-12)
        n2 = capacitor2 * lead["lead2"]
        x3 = n2 / 360e3
        cf3 = x3 * lag["cf3"]
        x = f / self.pole
        columns = [("lp", lowpass(x, 0.7)), ("bp", bandpass(x, 0.7)), ("hp", highpass(x, 0.7)),
                   ("x1", x1), ("cf1", cf1), ("daca1", daca1), ("r1in", x2), ("x2", x2), ("cf2", cf2),
                   ("daca2", daca2), ("x3", x3), ("cf3", cf3),
                   ("n1", n1), ("z1", n1 - capacitor1), ("n2", n2), ("z2", n2 - capacitor2)]
        write_data(os.path.join(self.folder, "stages.data"), ("frequency", f),
                   [column for column in columns if column[0] != drop])
        write_log(self.folder, {})

    def test_known_stage_phases(self):
        self.write_stages()
        figures = self.measured("stages")
        f0 = expected_f0(self.pole, 0.7)
        self.assertAlmostEqual(figures["stages_f0_khz"], f0 / 1e3, delta=1e-3 * f0 / 1e3)
        for name, fp in self.poles.items():
            self.assertAlmostEqual(figures[f"{name}_rad"], -math.atan(f0 / fp), delta=1e-4, msg=name)
        for name, fz in self.zeros.items():
            self.assertAlmostEqual(figures[f"{name}_rad"], math.atan(f0 / fz), delta=1e-4, msg=name)
        for name in ("int1", "int2", "r1", "r2"):
            self.assertAlmostEqual(figures[f"{name}_rad"], 0, delta=1e-6, msg=name)
        segment1 = -sum(math.atan(f0 / self.poles[name]) for name in ("cf1", "daca1", "cf2"))
        self.assertAlmostEqual(figures["segment1_rad"], segment1, delta=2e-4)
        self.assertAlmostEqual(figures["lead_product"],
                               math.atan(f0 / 5e6) * math.atan(f0 / 7e6), delta=1e-4)

    def test_daca_of_the_wrong_sign(self):
        self.write_stages(daca_sign=1)
        self.assertFails("stages", "ideal sign")

    def test_missing_vector(self):
        self.write_stages(drop="daca2")
        self.assertFails("stages", "daca2")


class MismatchTest(FolderTest):
    frequency = np.logspace(3, 7.3, 300)

    def write_code(self, code, pole, gains):
        """Probe currents of both halves whose ratios are the given element gains."""
        f = self.frequency
        x = f / pole
        omega = 2j * np.pi * f
        columns = [("lp", lowpass(x, 0.7)), ("bp", bandpass(x, 0.7)), ("hp", highpass(x, 0.7))]
        for half, sign in (("p", 1), ("n", -1)):
            x2 = sign * 0.3e-6 * np.exp(-0.5j) * np.ones_like(f)
            x3 = sign * 0.2e-6 * np.exp(-1.2j) * np.ones_like(f)
            r1 = x2 * 1.01
            r2 = x3 * 1.02
            fwd2 = gains["forward"] * x2
            damp2 = gains["damping"] * x2
            ret1 = gains["return1"] * r1
            loop3 = gains["loop"] * x3
            ret2 = gains["return2"] * r2
            x1 = sign * 0.5e-6 - damp2 - loop3
            cf1 = gains["cf1"] * x1
            daca1 = -gains["daca1"][code] * cf1
            daca2 = -gains["daca2"][code] * fwd2
            columns += [(f"cf1{half}", cf1), (f"daca1{half}", daca1), (f"daca2{half}", daca2),
                        (f"x2{half}", x2), (f"fwd2{half}", fwd2), (f"damp2{half}", damp2), (f"ret1{half}", ret1),
                        (f"r1{half}", r1), (f"x3{half}", x3), (f"lp3{half}", x3), (f"loop3{half}", loop3),
                        (f"ret2{half}", ret2), (f"r2{half}", r2),
                        (f"c1{half}", omega * gains["c1"]), (f"c2{half}", omega * 5e-12),
                        (f"v1r1{half}", r1 * gains["r1"]), (f"v2r2{half}", r2 * 360e3)]
        write_data(os.path.join(self.folder, f"mismatch_code{code}.data"), ("frequency", f), columns)

    def write_both(self, **changes):
        gains = {"cf1": 0.99, "daca1": {0: 1.0, 7: 8 * 0.98}, "daca2": {0: 1.01, 7: 8 * 1.01 * 1.02},
                 "forward": 0.997, "damping": 1.03, "return1": 0.96, "loop": 1.005, "return2": 0.97,
                 "c1": 5.1e-12, "r1": 185e3}
        gains.update(changes)
        self.write_code(0, 125e3, gains)
        self.write_code(7, 1e6, gains)
        write_log(self.folder, {})

    def test_known_gains(self):
        self.write_both()
        figures = self.measured("mismatch")
        expected = {"daca1_ratio": 0.98, "daca2_ratio": 1.02, "daca_pair": 8 * 1.01 * 1.02 / (8 * 0.98),
                    "cf1_gain": 0.99, "forward_gain": 0.997, "damping_gain": 1.03, "return1_gain": 0.96,
                    "loop_gain": 1.005, "return2_gain": 0.97, "r_ratio": 185e3 / 360e3, "c_ratio": 1.02,
                    "f0_ratio": 1.0}
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=1e-4 * value, msg=name)

    def test_daca_of_the_wrong_sign(self):
        self.write_both(daca1={0: -1.0, 7: -8.0})
        self.assertFails("mismatch", "daca1")

    def test_missing_code(self):
        self.write_both()
        os.remove(os.path.join(self.folder, "mismatch_code7.data"))
        self.assertFails("mismatch", "mismatch_code7.data")


class LinesTest(FolderTest):
    ramp_end = 10e-6
    time = np.arange(0, 100e-6, 10e-9)
    targets = {"vbn": 0.35, "vbnc": 0.44, "vbp": 0.65, "vbpc": 0.59, "vcm": 0.6, "vrz": 0.55}

    def decay(self, tau, start):
        return start * np.exp(-np.clip(self.time - self.ramp_end, 0, None) / tau)

    def write(self, lines, targets=None, drop=None):
        columns = [(name, lines[name]) for name in self.targets if name != drop]
        write_data(os.path.join(self.folder, "bias_lines.data"), ("time", self.time), columns)
        values = {"ramp_end_s": self.ramp_end}
        values.update({f"target_{name}_v": value for name, value in (targets or self.targets).items()})
        write_log(self.folder, values)

    def settled_lines(self):
        return {name: np.full_like(self.time, value) for name, value in self.targets.items()}

    def test_known_settling_in_both_orders(self):
        # vbn starts 20% high and vcm 30% low, so they enter the 1% band at tau ln 20 and tau ln 30
        for vbn_tau, vcm_tau in ((3e-6, 1e-6), (1e-6, 3e-6)):
            lines = self.settled_lines()
            lines["vbn"] = self.targets["vbn"] * (1 + self.decay(vbn_tau, 0.2))
            lines["vcm"] = self.targets["vcm"] * (1 - self.decay(vcm_tau, 0.3))
            self.write(lines)
            figures = self.measured("lines")
            self.assertAlmostEqual(figures["vbn_settle_us"], vbn_tau * math.log(20) * 1e6, delta=0.01)
            self.assertAlmostEqual(figures["vcm_settle_us"], vcm_tau * math.log(30) * 1e6, delta=0.01)
            expected = max(vbn_tau * math.log(20), vcm_tau * math.log(30))
            self.assertAlmostEqual(figures["settle_us"], expected * 1e6, delta=0.01)
            self.assertEqual(figures["vrz_settle_us"], 0)

    def test_band_is_relative_to_each_target(self):
        # 5 mV is within 1% of vbp (6.5 mV) and outside it for vbn (3.5 mV)
        lines = self.settled_lines()
        glitch = (self.time > 29.9999e-6) & (self.time < 31.0001e-6)
        for name in ("vbn", "vbp"):
            lines[name] = lines[name] + np.where(glitch, 0.005, 0)
        self.write(lines)
        figures = self.measured("lines")
        self.assertEqual(figures["vbp_settle_us"], 0)
        # the last glitch sample is at 31 us, and 5 mV falls to the 3.5 mV edge 3 ns later
        self.assertAlmostEqual(figures["vbn_settle_us"], 31.003 - 10, delta=0.0005)
        self.assertAlmostEqual(figures["settle_us"], figures["vbn_settle_us"], delta=1e-9)

    def test_end_away_from_the_operating_point(self):
        # 0.2% off at the end is inside the band but not the settled circuit
        lines = self.settled_lines()
        lines["vbpc"] = lines["vbpc"] * 1.002
        self.write(lines)
        self.assertFails("lines", "vbpc ends 0.20%")

    def test_missing_line(self):
        self.write(self.settled_lines(), drop="vrz")
        self.assertFails("lines", "vrz")

    def test_missing_target(self):
        targets = dict(self.targets)
        del targets["vbnc"]
        self.write(self.settled_lines(), targets=targets)
        self.assertFails("lines", "target_vbnc_v")

    def test_operating_point_fell_back(self):
        self.write(self.settled_lines())
        with open(os.path.join(self.folder, "run.log"), "a") as log:
            log.write("Transient op started\n")
        self.assertFails("lines", "fell back")
