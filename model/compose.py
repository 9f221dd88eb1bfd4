"""The filter composed from its block data, per code, and the model's parameters from it."""

import os

import numpy as np

from measure.reader import MeasureError

from model import blocks, netlist, network

CODES = range(8)


class Composition:
    def __init__(self, layout, folder, code_groups):
        self.layout = layout
        fixed = [instance for instance in layout.signal if instance.kind != "daca"]
        dacas = [instance for instance in layout.signal if instance.kind == "daca"]
        self.admittance = {code: {} for code in CODES}
        self.dc = {code: {} for code in CODES}
        fixed_y = blocks.read_admittances(layout, fixed, os.path.join(folder, "blocks"), "fixed")
        fixed_dc = blocks.read_dc(layout, fixed, os.path.join(folder, "blocks"), "fixed")
        for group in code_groups:
            place = os.path.join(folder, "dacas_" + "".join(str(code) for code in group))
            for code in group:
                self.admittance[code].update(fixed_y)
                self.admittance[code].update(blocks.read_admittances(layout, dacas, place, f"daca_code{code}"))
                self.dc[code].update(fixed_dc)
                self.dc[code].update(blocks.read_dc(layout, dacas, place, f"daca_code{code}"))
        for code in CODES:
            if len(self.admittance[code]) != len(layout.signal):
                raise MeasureError(f"code {code} has block data for {len(self.admittance[code])} of "
                                   f"{len(layout.signal)} instances")

    def terms(self, code):
        admittances = [(self.layout.ports[name],) + data for name, data in self.admittance[code].items()]
        loads = {}
        for pin in netlist.OUTPUTS:
            loads[pin] = [(self.layout.ports[instance.name], self.admittance[code][instance.name][1])
                          for instance in self.layout.fixture if pin in instance.nodes]
        return admittances, loads

    def response(self, code):
        admittances, loads = self.terms(code)
        frequency, responses, _ = network.compose(self.layout.nodes, admittances, loads)
        return frequency, responses

    def offset(self, code):
        """Low-pass output offset current from the blocks' dc currents at their held levels, in A."""
        admittances, loads = self.terms(code)
        lowest = [(ports, frequency[:1], values[:1]) for ports, frequency, values in admittances]
        lowest_loads = {pin: [(ports, values[:1]) for ports, values in entries] for pin, entries in loads.items()}
        # norton currents of every instance at the held levels, from its current and shift there
        drive = {}
        for name, (currents, shifts) in self.dc[code].items():
            conductance = np.real(self.admittance[code][name][1][0])
            norton = currents + conductance @ shifts
            for node, current in zip(self.layout.ports[name], norton):
                drive[node] = drive.get(node, 0.0) + current
        _, responses, _ = network.compose(self.layout.nodes, lowest, lowest_loads, drive=drive)
        return float(np.real(responses["lp"][0]))


def parameters(composition, grid):
    """Per code: the rule's f0 and Q of the composed network, the biquad that reads the same,
    its low-pass gain and offset."""
    result = []
    for code in CODES:
        frequency, responses = composition.response(code)
        f0, q, gain = network.measure(frequency, responses, f"composed network at code {code}")
        pole, quality = network.invert_rule(f0, q, grid(f0))
        result.append({"f0": f0, "q": q, "gain": gain, "pole": pole, "quality": quality,
                       "offset": composition.offset(code)})
    return result
