"""The operating points of a run, as its ngspice log tells them.

ngspice goes on after a failed operating point: it falls back to a transient
from zero ('Transient op started'), and an analysis that follows runs about
whatever point that transient reached, often a latched or half-settled one.
Such a run counts as failed here, as do a missing log and a log with no
'Circuit:' line.
"""

import os

from measure.reader import MeasureError, report

FALLBACK = "Transient op started"


def check(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not any(line.startswith("Circuit:") for line in lines):
        raise MeasureError(f"{path} is not an ngspice log (no 'Circuit:' line)")
    fallbacks = sum(FALLBACK in line for line in lines)
    if fallbacks:
        raise MeasureError(f"{path}: {fallbacks} operating point(s) fell back to a transient from zero")
    return []


if __name__ == "__main__":
    report("oplog", check)
