"""Settling of the bias lines after a supply ramp.

bias_lines.data holds time and the six lines (vbn, vbnc, vbp, vbpc, vcm,
vrz). run.log gives ramp_end_s and, for each line, target_LINE_v, its value
at the operating point with the full supply. A line has settled once it is
within 1% of its target and stays there to the end of the record.
settle_us counts from the end of the ramp to the last line to settle, and
LINE_settle_us is printed for each. end_error_pct is the largest distance of a
line's last sample from its target.

The target is only the settled circuit if the transient ends on it: a line
that ends more than a tenth of the band away from its operating point (a
second state, or a record too short) fails the run.
"""

from measure import oplog
from measure.reader import MeasureError, RunLog, read_table, report
from measure.settle import settled_at

LINES = ["vbn", "vbnc", "vbp", "vbpc", "vcm", "vrz"]
BAND = 0.01
END_AGREEMENT = 0.001


def measure(folder):
    oplog.check(folder)
    log = RunLog(folder)
    ramp_end = log.value("ramp_end_s")
    data = read_table(folder, "bias_lines.data", "time", real_vectors=LINES)
    time = data["time"]

    figures = []
    latest = ramp_end
    worst_end = 0.0
    for line in LINES:
        target = log.value(f"target_{line}_v")
        if target <= 0:
            raise MeasureError(f"target_{line}_v is {target} V, a bias line must be above ground")
        error = data[line] - target
        end_error = abs(error[-1]) / target
        if end_error > END_AGREEMENT:
            raise MeasureError(f"{line} ends {end_error * 100:.2f}% from its operating point "
                               f"({data[line][-1]:.4f} V against {target:.4f} V), so the transient "
                               f"has not reached the point that it is judged against")
        worst_end = max(worst_end, end_error)
        moment = settled_at(time, error, BAND * target, ramp_end, line)
        latest = max(latest, moment)
        figures.append((f"{line}_settle_us", (moment - ramp_end) * 1e6))
    figures.append(("end_error_pct", worst_end * 100))
    figures.append(("settle_us", (latest - ramp_end) * 1e6))
    return figures


if __name__ == "__main__":
    report("lines", measure)
