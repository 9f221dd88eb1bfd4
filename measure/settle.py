"""Start-up settling of the state nodes and of vcm.

startup.data holds time, vcm, n1p, n1n, n2p and n2n. run.log gives
ramp_end_s (the end of the supply ramp) and vcm_target_v. A state node has
settled once it is within 20 mV of vcm and stays there to the end of the
record, and vcm once it is within 30 mV of vcm_target_v and stays there.
settle_us counts from the end of the ramp to the later of the two, and is 0
if both already hold at the end of the ramp. Crossings are interpolated
linearly between samples.
"""

import numpy as np

from measure import oplog
from measure.reader import MeasureError, RunLog, read_table, report

NODES = ["n1p", "n1n", "n2p", "n2n"]
NODE_BAND_V = 0.020
VCM_BAND_V = 0.030


def settled_at(time, error, band, ramp_end, label):
    """Time after which |error| <= band to the end of the record, at the earliest ramp_end."""
    if ramp_end < time[0] or ramp_end >= time[-1]:
        raise MeasureError(f"ramp end {ramp_end} s is not inside the record ({time[0]} s to {time[-1]} s)")
    later = time > ramp_end
    times = np.concatenate(([ramp_end], time[later]))
    errors = np.concatenate(([np.interp(ramp_end, time, error)], error[later]))

    outside = np.nonzero(np.abs(errors) > band)[0]
    if len(outside) == 0:
        return ramp_end
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"{label} is {errors[-1] * 1e3:.1f} mV off at the end of the record, "
                           f"outside its {band * 1e3:.0f} mV band")
    edge = np.sign(errors[last]) * band
    fraction = (errors[last] - edge) / (errors[last] - errors[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


def measure(folder):
    oplog.check(folder)
    log = RunLog(folder)
    ramp_end = log.value("ramp_end_s")
    target = log.value("vcm_target_v")
    data = read_table(folder, "startup.data", "time", real_vectors=["vcm"] + NODES)
    time = data["time"]

    moments = [settled_at(time, data["vcm"] - target, VCM_BAND_V, ramp_end, "vcm")]
    for node in NODES:
        moments.append(settled_at(time, data[node] - data["vcm"], NODE_BAND_V, ramp_end, node))
    return [("settle_us", (max(moments) - ramp_end) * 1e6)]


if __name__ == "__main__":
    report("settle", measure)
