import os
import unittest

import numpy as np

from test_measure import FolderTest, write_data, write_log


class DacaTest(FolderTest):
    def write_codes(self, ratios=None, frequency=125e3, phase=-0.3):
        # a fully differential output: ip = -in, so the gain is 2 ip / 1 uA
        write_log(self.folder, {})
        for code in range(8):
            gain = 0.96 * (1 + code) * (ratios or {}).get(code, 1.0) * np.exp(1j * phase)
            current = 0.5e-6 * gain
            write_data(os.path.join(self.folder, f"daca_code{code}.data"), ("frequency", [frequency]),
                       [("ip", np.array([current])), ("in", np.array([-current]))])

    def test_known_gains(self):
        self.write_codes({5: 0.97})
        figures = self.measured("daca")
        self.assertAlmostEqual(figures["gain_code0"], 0.96, places=5)
        self.assertAlmostEqual(figures["gain_ratio_worst"], 0.97, places=5)
        self.assertAlmostEqual(figures["gain_ratio_code3"], 1.0, places=5)

    def test_worst_in_both_orders(self):
        for ratios, worst in (({2: 1.03, 6: 0.96}, 0.96), ({2: 0.96, 6: 1.03}, 0.96),
                              ({1: 1.045, 7: 0.98}, 1.045), ({1: 0.98, 7: 1.045}, 1.045)):
            with self.subTest(ratios=ratios):
                self.write_codes(ratios)
                self.assertAlmostEqual(self.measured("daca")["gain_ratio_worst"], worst, places=5)

    def test_code_with_its_output_turned_round(self):
        self.write_codes({4: -1.0})
        self.assertAlmostEqual(self.measured("daca")["gain_ratio_worst"], -1.0, places=5)

    def test_common_mode_output_has_no_gain(self):
        self.write_codes()
        path = os.path.join(self.folder, "daca_code3.data")
        write_data(path, ("frequency", [125e3]), [("ip", np.array([1e-6 + 0j])), ("in", np.array([1e-6 + 0j]))])
        self.assertFails("daca", "zero")

    def test_wrong_frequency(self):
        self.write_codes(frequency=100e3)
        self.assertFails("daca", "125000 Hz")

    def test_missing_code(self):
        self.write_codes()
        os.remove(os.path.join(self.folder, "daca_code7.data"))
        self.assertFails("daca", "daca_code7.data")

    def test_garbled_file(self):
        self.write_codes()
        path = os.path.join(self.folder, "daca_code2.data")
        with open(path) as data:
            lines = data.read().splitlines()
        with open(path, "w") as data:
            data.write(lines[0] + "\n" + lines[1].replace("e", "x", 1) + "\n")
        self.assertFails("daca", "daca_code2.data")

    def test_transient_operating_point(self):
        self.write_codes()
        with open(os.path.join(self.folder, "run.log"), "a") as log:
            log.write("Note: Transient op started\n")
        self.assertFails("daca", "transient")


if __name__ == "__main__":
    unittest.main()
