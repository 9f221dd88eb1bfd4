"""Low-pass THD of a tone.

thd.data holds time and lp (the differential low-pass output current, in A).
run.log gives tone_hz and the window thd_from_s to thd_to_s, a whole number of
periods. The record is resampled uniformly inside the window, so its time step
may vary, but it must be at most 1/40 of the tone period.
"""

import math

from measure import oplog
from measure.reader import MeasureError, RunLog, read_table, report
from measure.tone import harmonic_amplitudes

HARMONICS = range(1, 11)


def measure(folder):
    oplog.check(folder)
    log = RunLog(folder)
    tone_hz = log.value("tone_hz")
    start = log.value("thd_from_s")
    stop = log.value("thd_to_s")
    data = read_table(folder, "thd.data", "time", real_vectors=["lp"])

    amplitudes = harmonic_amplitudes(data["time"], data["lp"], tone_hz, start, stop, HARMONICS, "thd.data")
    fundamental = amplitudes[1]
    distortion = math.sqrt(sum(amplitudes[h] ** 2 for h in HARMONICS if h > 1))
    if fundamental == 0 or distortion == 0:
        raise MeasureError(f"fundamental {fundamental} A and harmonics {distortion} A give no THD")
    return [
        ("thd_db", 20 * math.log10(distortion / fundamental)),
        ("fundamental_ua", fundamental * 1e6),
    ]


if __name__ == "__main__":
    report("thd", measure)
