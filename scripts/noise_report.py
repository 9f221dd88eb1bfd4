"""The largest contributors to the LP noise of a noise bench run.

Reads noise_shares.txt, which benches/noise.sp writes from ngspice's noise2
plot (one integrated figure per device and per noise source in it), and
prints the devices with the largest integrated output noise, each with its
share of the total noise power.
"""

import re
import sys
from pathlib import Path

from measure.reader import MeasureError

LINE = re.compile(r"^onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")
# ngspice adds the device's model subcircuit to each name
MODEL_SUFFIX = re.compile(r"\.nsg13_lv_[np]mos$|\.nr\d$")


def shares(path):
    """(total, {device: integrated noise}) from a noise_shares.txt."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    total = None
    entries = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}: not a number in '{line.strip()}'")
        if name is None:
            total = value
        else:
            entries[name] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path} has no positive onoise_total")
    # a device's total is the entry whose name prefixes its sources' entries
    devices = {name: value for name, value in entries.items()
               if any(other.startswith(name + "_") for other in entries)}
    if not devices:
        raise MeasureError(f"{path} lists no device contributions")
    return total, devices


def main(path, count):
    total, devices = shares(path)
    print(f"lp noise {total * 1e9:.3f} nA rms")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:count]:
        device = MODEL_SUFFIX.sub("", name.removeprefix("n."))
        print(f"{device:<40} {value * 1e9:7.3f} nA  {100 * (value / total) ** 2:5.1f} %")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 scripts/noise_report.py FOLDER/noise_shares.txt [COUNT]")
    try:
        main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 5)
    except MeasureError as error:
        sys.exit(f"noise_report: {error}")
