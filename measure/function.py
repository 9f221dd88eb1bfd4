"""Low-pass gain at a tone, before and after a code change.

function.data holds time, iin (the differential input current) and lp (the
differential low-pass output current). run.log gives tone_hz and two windows
of whole periods, before_from_s to before_to_s and after_from_s to
after_to_s. The gain is the ratio of the amplitudes at the tone, so only its
magnitude counts: an output in antiphase (gain -1) reads 0 dB. The time step
must be at most 1/40 of the tone period inside both windows.
"""

import math

from measure import oplog
from measure.reader import MeasureError, RunLog, read_table, report
from measure.tone import harmonic_amplitudes


def gain_db(data, tone_hz, start, stop, label):
    source = harmonic_amplitudes(data["time"], data["iin"], tone_hz, start, stop, [1], label)[1]
    output = harmonic_amplitudes(data["time"], data["lp"], tone_hz, start, stop, [1], label)[1]
    if source == 0 or output == 0:
        raise MeasureError(f"{label}: input {source} A and output {output} A at the tone give no gain")
    return 20 * math.log10(output / source)


def measure(folder):
    oplog.check(folder)
    log = RunLog(folder)
    tone_hz = log.value("tone_hz")
    windows = {}
    for window in ("before", "after"):
        windows[window] = (log.value(f"{window}_from_s"), log.value(f"{window}_to_s"))
    data = read_table(folder, "function.data", "time", real_vectors=["iin", "lp"])

    before = gain_db(data, tone_hz, *windows["before"], "function.data before the change")
    after = gain_db(data, tone_hz, *windows["after"], "function.data after the change")
    return [
        ("lp_gain_before_db", before),
        ("lp_gain_after_db", after),
        ("lp_gain_error_db", max(abs(before), abs(after))),
    ]


if __name__ == "__main__":
    report("function", measure)
