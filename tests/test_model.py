import os
import shutil
import tempfile
import unittest

import numpy as np

from measure.reader import MeasureError
from model import bench, blocks, netlist, network, simulators

FREQUENCY = np.logspace(2, np.log10(20e6), 294)
CONDUCTANCE = 1.0
RESISTOR = 90e3
CAPACITOR = 5e-12


def ideal_admittance(instance, ports, gain):
    """Y of an ideal block: followers and dacas sink at their outputs what enters their input."""
    size = len(ports)
    matrix = np.zeros((len(FREQUENCY), size, size), dtype=complex)
    if instance.kind in ("mocf", "mocf_inner"):
        x = ports.index(instance.nodes[0])
        matrix[:, x, x] = CONDUCTANCE
        for row, node in enumerate(ports):
            if row != x:
                matrix[:, row, x] = CONDUCTANCE
    elif instance.kind == "daca":
        for source, sink in ((0, 2), (1, 3)):
            matrix[:, source, source] = CONDUCTANCE
            matrix[:, sink, source] = gain * CONDUCTANCE
    elif instance.kind == "rhigh" and size == 2:
        matrix[:, 0, 0] = matrix[:, 1, 1] = 1 / RESISTOR
        matrix[:, 0, 1] = matrix[:, 1, 0] = -1 / RESISTOR
    elif instance.kind == "cap_cmim" and size == 2:
        admittance = 2j * np.pi * FREQUENCY * CAPACITOR
        matrix[:, 0, 0] = matrix[:, 1, 1] = admittance
        matrix[:, 0, 1] = matrix[:, 1, 0] = -admittance
    elif instance.kind in ("sg13_lv_nmos", "rppd"):
        matrix[:, 0, 0] = CONDUCTANCE
    return matrix


def ideal_filter(gain):
    layout = blocks.Layout()
    admittances = []
    values = {}
    for instance in layout.signal:
        ports = layout.ports[instance.name]
        values[instance.name] = ideal_admittance(instance, ports, gain)
        admittances.append((ports, FREQUENCY, values[instance.name]))
    loads = {pin: [(layout.ports[instance.name], values[instance.name])
                   for instance in layout.fixture if pin in instance.nodes] for pin in netlist.OUTPUTS}
    frequency, responses, _ = network.compose(layout.nodes, admittances, loads)
    return network.measure(frequency, responses, f"ideal filter at gain {gain}")


class CompositionTest(unittest.TestCase):
    def test_ideal_blocks_give_the_signal_flow_biquad(self):
        for gain in (1, 8):
            f0, q, reference = ideal_filter(gain)
            expected_f0, expected_q, _ = network.measure(FREQUENCY, network.ideal(FREQUENCY, gain * 125.0e3,
                                                                                  np.sqrt(0.5)), "biquad")
            self.assertAlmostEqual(f0 / expected_f0, 1, delta=1e-3)
            self.assertAlmostEqual(q / expected_q, 1, delta=1e-3)
            self.assertAlmostEqual(reference, 1, delta=1e-3)

    def test_the_rule_reads_an_ideal_section_one_percent_high(self):
        f0, q, _ = network.measure(FREQUENCY, network.ideal(FREQUENCY, 125.0e3, np.sqrt(0.5)), "biquad")
        self.assertAlmostEqual(f0 / 125.0e3, 1.010, delta=1e-3)
        self.assertAlmostEqual(q, 0.700, delta=2e-3)

    def test_the_rule_inverts(self):
        pole, quality = network.invert_rule(1.0e6, 0.75, np.logspace(3, 8, 1001))
        f0, q, _ = network.measure(FREQUENCY, network.ideal(FREQUENCY, pole, quality), "inverted")
        self.assertAlmostEqual(f0 / 1.0e6, 1, delta=1e-6)
        self.assertAlmostEqual(q / 0.75, 1, delta=1e-6)
        self.assertAlmostEqual(pole / 0.99e6, 1, delta=0.01)


class WorstTest(unittest.TestCase):
    def test_ratio_worst_in_both_orders(self):
        low = [100.0, 190.0, 306.0]
        high = [100.0, 206.0, 294.0]
        self.assertAlmostEqual(bench.ratio_worst(low), 0.95)
        self.assertAlmostEqual(bench.ratio_worst(high), 1.03)

    def test_error_worst_over_codes_and_simulators(self):
        transistor = [100.0, 200.0]
        first = {"icarus": [101.0, 200.0], "verilator": [100.0, 194.0]}
        second = {"icarus": [100.0, 194.0], "verilator": [101.0, 200.0]}
        self.assertAlmostEqual(bench.worst_error_pct(first, transistor), 3.0)
        self.assertAlmostEqual(bench.worst_error_pct(second, transistor), 3.0)


class InputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as output:
            output.write(text)
        return path

    def test_missing_response_fails(self):
        with self.assertRaises(MeasureError):
            simulators.responses(self.folder, FREQUENCY)

    def test_garbled_response_fails(self):
        self.write("response.txt", "0 0 1.0 0.5 0.25\n0 1 1.0 x 0.25\n")
        with self.assertRaises(MeasureError):
            simulators.responses(self.folder, FREQUENCY)

    def test_short_row_fails(self):
        self.write("response.txt", "0 0 1.0 0.5 0.25\n0 1 1.0 0.5\n")
        with self.assertRaises(MeasureError):
            simulators.responses(self.folder, FREQUENCY)

    def test_response_that_has_not_died_away_fails(self):
        rows = "".join(f"{code} {sample} 1.0 1.0 1.0\n" for code in range(8) for sample in range(100))
        self.write("response.txt", rows)
        with self.assertRaises(MeasureError):
            simulators.responses(self.folder, FREQUENCY)

    def test_missing_block_data_fails(self):
        layout = blocks.Layout()
        with self.assertRaises(MeasureError):
            blocks.read_admittances(layout, layout.signal, self.folder, "fixed")
        with self.assertRaises(MeasureError):
            blocks.read_dc(layout, layout.signal, self.folder, "fixed")

    def test_garbled_dc_data_fails(self):
        layout = blocks.Layout()
        self.write("fixed_dc.txt", "i(vp_xcmfb1_n1p) = nonsense\n")
        with self.assertRaises(MeasureError):
            blocks.read_dc(layout, layout.signal, self.folder, "fixed")

    def test_garbled_netlist_fails(self):
        path = self.write("core.sp", "xbroken n1\n")
        with self.assertRaises(MeasureError):
            netlist.instances(path)
        with self.assertRaises(MeasureError):
            netlist.instances(self.write("empty.sp", "* nothing\n"))
        with self.assertRaises(MeasureError):
            netlist.instances(os.path.join(self.folder, "absent.sp"))

    def test_parameters_need_every_code(self):
        values = [1.0] * 7
        with self.assertRaises(MeasureError):
            simulators.write_parameters(os.path.join(self.folder, "p.svh"), values, values, values, values, values)


if __name__ == "__main__":
    unittest.main()
