"""The largest contributors to the LP noise of a noise bench run.

Reads noise_shares.txt, which benches/noise.sp writes from ngspice's noise2
plot (one integrated figure per device and per noise source in it), and
prints the devices with the largest integrated output noise, each with its
share of the total noise power.

A device's noise is the quadrature sum of its sources. The per-device
totals that ngspice-45 prints for OSDI devices do not match their sources
(1.6 times their power for a DACA input transistor), while the sources alone
add up to onoise_total, so those totals are not used. Source names can hold
spaces (the rhigh model's "body thermal noise"), and a PSP transistor has two
sources named "flicker".
"""

import re
import sys
from pathlib import Path

from measure.reader import MeasureError

LINE = re.compile(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")
# the sources must add up to the total within this fraction of its power
TOLERANCE = 0.01
# ngspice adds the device's model subcircuit to each name
MODEL_SUFFIX = re.compile(r"\.nsg13_lv_[np]mos$|\.nr\d+$")


def shares(path):
    """(total, {device: integrated noise}) from a noise_shares.txt."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    total = None
    entries = []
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
            entries.append((name, value))
    if total is None or total <= 0:
        raise MeasureError(f"{path} has no positive onoise_total")

    # a device's own line is the one whose name, followed by _, begins its sources' names
    names = {name for name, _ in entries}
    owners = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_" and name[:index] in names]
        if cuts:
            owners[name] = name[:cuts[-1]]
    devices = set(owners.values())
    if not devices:
        raise MeasureError(f"{path} lists no device contributions")
    power = {}
    for name, value in entries:
        if name in devices:
            continue
        owner = owners.get(name, name)
        power[owner] = power.get(owner, 0.0) + value ** 2
    if abs(sum(power.values()) / total ** 2 - 1) > TOLERANCE:
        raise MeasureError(f"{path}: the noise sources add up to {sum(power.values()) ** 0.5:.4g}, "
                           f"not to onoise_total {total:.4g}")
    return total, {device: value ** 0.5 for device, value in power.items()}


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
