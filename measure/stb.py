"""Loop gain and phase margin by Tian's method.

The method is that of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001: one probe at the point where the loop is cut, and two AC runs, one
injecting a voltage in series with the loop and one injecting a current into
the node. The two runs give the voltage and current return ratios Tv and Ti,
and the loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2),   that is   1/(1+T) = 1/(1+Tv) + 1/(1+Ti)

so that the loading on both sides of the cut is part of T.

The probe of a loop NAME sits in one wire of the loop. Its node "return" is
the side that the loop drives (for example an amplifier output) and its node
"forward" the side that feeds the loop (the gates that output drives):

    vprobe_NAME return forward dc 0 ac 1
    iprobe_NAME 0 return dc 0 ac 0

The first run is taken as written. For the second, the deck sets the voltage
source to ac 0 and the current source to ac 1 (alter vprobe_NAME acmag = 0,
alter iprobe_NAME acmag = 1) and repeats the same sweep. It then writes
stb_NAME.data from the second plot, with wr_vecnames and wr_singlescale set:

    let forward_v = ac1.v(forward)      forward node, voltage run
    let return_v = ac1.v(return)        return node, voltage run
    let probe_i = ac2.i(vprobe_NAME)    current through vprobe_NAME, current run
    wrdata stb_NAME.data forward_v return_v probe_i

where ac1 and ac2 stand for the plots of the two runs. Then
Tv = -return_v / forward_v and Ti = (1 - probe_i) / probe_i. Both
injections must have magnitude 1 and phase 0. return_v - forward_v must be 1
at every frequency, which catches a probe source written the wrong way round.

For each stb_NAME.data in the folder, NAME_pm_deg and NAME_fc_hz are printed.
The phase of T is unwrapped from the lowest frequency, where the loop must be
negative feedback (phase within 135 degrees of 0). A phase above +180 degrees
at a crossing (a resonance inside the loop lifts it there) is taken 360
degrees lower; a phase below -180 degrees gives a negative margin. Every crossing of |T| = 1
is found by interpolation against log frequency, and the crossing with the
lowest margin 180 + phase(T) is reported. |T| must end below 1, and a loop
with no crossing in the sweep fails. A run.log line

    stb_group FIGURE LOOP LOOP ...

prints FIGURE as the lowest phase margin of the loops it names.
"""

import glob
import os
import re

import numpy as np

from measure import oplog
from measure.reader import MeasureError, RunLog, read_table, report

NAME = re.compile(r"^stb_(\w+)\.data$")
WORD = re.compile(r"^\w+$")
PROBE_TOLERANCE = 1e-6
LOW_FREQUENCY_PHASE = np.radians(135)


def loop_gain(data, label):
    forward = data["forward_v"]
    back = data["return_v"]
    probe = data["probe_i"]
    if np.max(np.abs(back - forward - 1)) > PROBE_TOLERANCE:
        raise MeasureError(f"{label}: return_v - forward_v is not 1, the voltage run does not drive "
                           f"ac 1 from return to forward")
    if np.any(forward == 0) or np.any(probe == 0):
        raise MeasureError(f"{label}: forward_v or probe_i is zero, the probe does not sit in the loop")
    voltage_ratio = -back / forward
    current_ratio = (1 - probe) / probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain, label):
    """(phase margin in degrees, crossing frequency in Hz) of the worst unity crossing."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > LOW_FREQUENCY_PHASE:
        raise MeasureError(f"{label}: loop gain phase is {np.degrees(phase[0]):.0f} degrees at "
                           f"{frequency[0]:.4g} Hz, so the loop is not negative feedback there "
                           f"(probe entered the wrong way?)")
    if magnitude[-1] >= 0:
        raise MeasureError(f"{label}: |T| is still {magnitude[-1]:.1f} dB at {frequency[-1]:.4g} Hz, "
                           f"the sweep must end above the last crossing")
    signs = np.sign(magnitude)
    crossings = np.nonzero(signs[:-1] != signs[1:])[0]
    if len(crossings) == 0:
        raise MeasureError(f"{label}: |T| never crosses 1 in the sweep "
                           f"({frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz)")

    results = []
    log_frequency = np.log10(frequency)
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        # a resonance inside the loop can carry the unwrapped phase past +180 degrees; that is
        # the same point as 360 degrees less, while a phase past -180 stays a negative margin
        while angle > np.pi:
            angle -= 2 * np.pi
        results.append((180 + np.degrees(angle), 10 ** crossing))
    return min(results)


def read_groups(log):
    groups = {}
    for line in log.lines:
        words = line.split()
        if not words or words[0] != "stb_group":
            continue
        if len(words) < 3 or not all(WORD.match(word) for word in words[1:]):
            raise MeasureError(f"{log.path}: cannot read '{line.strip()}', expected stb_group FIGURE LOOP ...")
        figure, loops = words[1], words[2:]
        if groups.get(figure, loops) != loops:
            raise MeasureError(f"{log.path}: stb_group {figure} is given twice with different loops")
        groups[figure] = loops
    return groups


def measure(folder):
    oplog.check(folder)
    log = RunLog(folder)
    groups = read_groups(log)
    paths = sorted(glob.glob(os.path.join(folder, "stb_*.data")))
    if not paths:
        raise MeasureError(f"no stb_NAME.data in {folder}")

    margins = {}
    figures = []
    for path in paths:
        filename = os.path.basename(path)
        match = NAME.match(filename)
        if not match:
            raise MeasureError(f"{filename}: a loop name takes letters, digits and _ only")
        loop = match.group(1)
        data = read_table(folder, filename, "frequency", complex_vectors=["forward_v", "return_v", "probe_i"])
        if data["frequency"][0] <= 0:
            raise MeasureError(f"{filename}: sweep starts at {data['frequency'][0]} Hz")
        phase_margin, crossing = margin(data["frequency"], loop_gain(data, filename), filename)
        margins[loop] = phase_margin
        figures += [(f"{loop}_pm_deg", phase_margin), (f"{loop}_fc_hz", crossing)]

    for figure, loops in groups.items():
        missing = [loop for loop in loops if loop not in margins]
        if missing:
            raise MeasureError(f"stb_group {figure} names {' '.join(missing)}, which has no stb_NAME.data")
        figures.append((figure, min(margins[loop] for loop in loops)))
    return figures


if __name__ == "__main__":
    report("stb", measure)
