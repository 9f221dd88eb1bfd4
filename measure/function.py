"""Low-pass gain at a tone before and after a code change, against the ac response of each code.

function.data holds time, iin (the differential input current), lp (the
differential low-pass output current) and three read-backs of the code:
code_register from the register's output lines, code_daca1 and code_daca2
from the bit inverters inside each DACA. run.log gives tone_hz and two windows
of whole periods, before_from_s to before_to_s at code 0 and after_from_s to
after_to_s at code 7. reference_code0.data and reference_code7.data hold
frequency and the complex lp of the same filter's ac response at each code,
per unit differential input current, with a row at the tone.

A window's gain is the ratio of the amplitudes at the tone, so only its
magnitude counts: an output in antiphase reads as in phase. Its error is its
difference in dB from the reference of its code. A read-back's error is the
integrator gain that the code read back would set against the gain of the
window's code, 20 log10((1 + read) / (1 + code)), at the sample of the window
that lies farthest from the code. A read-back one code off gives at least
1.16 dB, so every wrong code fails a limit of 1 dB. lp_gain_error_db is the
largest of the two gain errors and the six read-back errors. code_before and
code_after are the read-backs farthest from their codes. The time step must be
at most 1/40 of the tone period inside both windows.
"""

import math

import numpy as np

from measure import oplog
from measure.reader import MeasureError, RunLog, read_table, report
from measure.tone import harmonic_amplitudes, whole_periods

CODES = {"before": 0, "after": 7}
READ_BACKS = ("code_register", "code_daca1", "code_daca2")
FREQUENCY_TOLERANCE = 1e-6


def gain_db(data, tone_hz, start, stop, label):
    source = harmonic_amplitudes(data["time"], data["iin"], tone_hz, start, stop, [1], label)[1]
    output = harmonic_amplitudes(data["time"], data["lp"], tone_hz, start, stop, [1], label)[1]
    if source == 0 or output == 0:
        raise MeasureError(f"{label}: input {source} A and output {output} A at the tone give no gain")
    return 20 * math.log10(output / source)


def reference_db(folder, code, tone_hz):
    filename = f"reference_code{code}.data"
    data = read_table(folder, filename, "frequency", complex_vectors=["lp"], minimum_rows=1)
    rows = np.nonzero(np.abs(data["frequency"] / tone_hz - 1) <= FREQUENCY_TOLERANCE)[0]
    if len(rows) != 1:
        raise MeasureError(f"{filename} has {len(rows)} rows at the tone of {tone_hz} Hz, one needed")
    magnitude = abs(data["lp"][rows[0]])
    if magnitude == 0:
        raise MeasureError(f"{filename}: lp is zero at the tone")
    return 20 * math.log10(magnitude)


def read_back_error(data, tone_hz, start, stop, code, label):
    """The read-back farthest from code over the window, and its error in dB."""
    end = start + whole_periods(tone_hz, start, stop) / tone_hz
    inside = (data["time"] >= start) & (data["time"] <= end)
    if not np.any(inside):
        raise MeasureError(f"{label}: no sample from {start} s to {end} s")
    reads = np.concatenate([data[name][inside] for name in READ_BACKS])
    if np.min(reads) <= -1:
        raise MeasureError(f"{label}: a read-back of {np.min(reads)} is no code")
    errors = np.abs(20 * np.log10((1 + reads) / (1 + code)))
    worst = np.argmax(errors)
    return reads[worst], errors[worst]


def measure(folder):
    oplog.check(folder)
    log = RunLog(folder)
    tone_hz = log.value("tone_hz")
    windows = {}
    for window in CODES:
        windows[window] = (log.value(f"{window}_from_s"), log.value(f"{window}_to_s"))
    data = read_table(folder, "function.data", "time", real_vectors=["iin", "lp", *READ_BACKS])

    figures = []
    errors = []
    for window, code in CODES.items():
        label = f"function.data {window} the change"
        gain = gain_db(data, tone_hz, *windows[window], label)
        reference = reference_db(folder, code, tone_hz)
        read, read_error = read_back_error(data, tone_hz, *windows[window], code, label)
        figures += [(f"lp_gain_{window}_db", gain), (f"lp_reference_code{code}_db", reference),
                    (f"code_{window}", read)]
        errors += [abs(gain - reference), read_error]
    return figures + [("lp_gain_error_db", max(errors))]


if __name__ == "__main__":
    report("function", measure)
