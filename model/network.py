"""The filter's small-signal network, composed from the admittances of its instances."""

import numpy as np

from measure.ac import Response
from measure.reader import MeasureError


# the ac bench drives 0.5 uA into inp and out of inn, and reads each output per 1 uA
DRIVE = {"inp": 0.5, "inn": -0.5}
OUTPUT_PINS = {"lp": ("lpp", "lpn"), "bp": ("bpp", "bpn"), "hp": ("hpp", "hpn")}


def compose(nodes, admittances, loads, drive=DRIVE):
    """Solve the network at every frequency.

    admittances: list of (ports, frequency, Y[f, a, b]) stamped onto the named nodes.
    loads: {pin: list of (ports, Y)} of the instances behind each output's current sense.
    Returns frequency and {name: response} with the current into each output pin.
    """
    index = {node: number for number, node in enumerate(nodes)}
    frequency = None
    for ports, sweep, _ in admittances:
        if frequency is None:
            frequency = sweep
        elif len(sweep) != len(frequency) or np.any(np.abs(sweep / frequency - 1) > 1e-9):
            raise MeasureError("the block data have different sweeps")
        missing = [node for node in ports if node not in index]
        if missing:
            raise MeasureError(f"nodes {missing} are not in the network")
    if frequency is None:
        raise MeasureError("no block data to compose")

    matrix = np.zeros((len(frequency), len(nodes), len(nodes)), dtype=complex)
    for ports, _, values in admittances:
        where = [index[node] for node in ports]
        matrix[:, np.ix_(where, where)[0], np.ix_(where, where)[1]] += values
    current = np.zeros((len(frequency), len(nodes)), dtype=complex)
    for node, value in drive.items():
        current[:, index[node]] = value
    voltage = np.linalg.solve(matrix, current[:, :, None])[:, :, 0]

    responses = {}
    for name, (plus, minus) in OUTPUT_PINS.items():
        responses[name] = sense(voltage, index, loads[plus]) - sense(voltage, index, loads[minus])
    return frequency, responses, voltage


def transfers(nodes, admittances, loads, name="lp"):
    """Transfer from a current injected at each node to output NAME, per frequency."""
    index = {node: number for number, node in enumerate(nodes)}
    frequency = admittances[0][1]
    matrix = np.zeros((len(frequency), len(nodes), len(nodes)), dtype=complex)
    for ports, _, values in admittances:
        where = [index[node] for node in ports]
        matrix[:, np.ix_(where, where)[0], np.ix_(where, where)[1]] += values
    readout = np.zeros((len(frequency), len(nodes)), dtype=complex)
    plus, minus = OUTPUT_PINS[name]
    for pin, sign in ((plus, 1.0), (minus, -1.0)):
        for ports, values in loads[pin]:
            where = [index[node] for node in ports]
            readout[:, where] -= sign * values[:, 0, :]
    result = np.linalg.solve(np.transpose(matrix, (0, 2, 1)), readout[:, :, None])[:, :, 0]
    return frequency, {node: result[:, number] for node, number in index.items()}


def sense(voltage, index, instances):
    # the current into the pin is the negative of what its load instances take
    total = 0
    for ports, values in instances:
        where = [index[node] for node in ports]
        total = total - np.einsum("fab,fb->fa", values, voltage[:, where])[:, 0]
    return total


def measure(frequency, responses, label):
    """f0, Q and the low-pass gain at f0/100 by the ac bench's rule."""
    keep = frequency >= 100
    data = {"frequency": frequency[keep]}
    data.update({name: values[keep] for name, values in responses.items()})
    response = Response(data, label)
    f0 = response.f0()
    reference = response.magnitude("lp", f0 / 100)
    return f0, response.magnitude("lp", f0) / reference, reference


def ideal(frequency, f0, q, gain=1.0):
    """LP, BP and HP of the signal-flow biquad, per unit input."""
    s = 2j * np.pi * np.asarray(frequency) / (2 * np.pi * f0)
    denominator = s * s + s / q + 1
    return {"lp": gain / denominator, "bp": gain * (s / q) / denominator, "hp": gain * s * s / denominator}


def invert_rule(f0_target, q_target, frequency):
    """Pole frequency and Q of the biquad that reads f0_target and q_target by the ac rule."""
    pole, quality = f0_target / 1.01, q_target / 0.99
    for _ in range(30):
        f0, q, _ = measure(frequency, ideal(frequency, pole, quality), "inverted biquad")
        pole *= f0_target / f0
        quality *= q_target / q
        if abs(f0 / f0_target - 1) < 1e-9 and abs(q / q_target - 1) < 1e-9:
            return pole, quality
    raise MeasureError(f"the ac rule's f0 {f0_target:.6g} Hz and Q {q_target:.6g} found no biquad")
