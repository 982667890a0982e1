"""Noise estimate of the held sample from two .noise runs, with the share of each device group."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from analysis.record import RecordError

DEVICE = re.compile(r"^onoise_total\.m\.(?P<path>\S+)\.msky130_fd_pr__\w+ = (?P<value>\S+)$")
RESISTOR = re.compile(r"^onoise_total_(?P<path>r\S+?) = (?P<value>\S+)$")
TOTAL = re.compile(r"^onoise_total = (?P<value>\S+)$")

# first match wins
CORE_GROUPS = [
    ("pair", r"\.xcore\.xmin[pn]"),
    ("tail", r"\.xcore\.xmtail"),
    ("sinks", r"\.xcore\.xmsink"),
    ("sources", r"\.xcore\.xmsrc"),
    ("cascodes", r"\.xcore\.xm[np]cas"),
]
GROUPS = CORE_GROUPS + [
    ("aux", r"\.xaux"),
    ("trim", r"xtrim\."),
    ("bias", r"xbias\."),
    ("switches", r"xflip|xswin|xme[pn]|xreset"),
    ("source", r"^r"),
]

# An extracted core renumbers its devices, so its noise is then one group.
CORE = r"\.xcore\."


def read_noise(path):
    """(total V rms, {device: V rms}) of a 'print all' of the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    total, devices = None, {}
    for line in path.read_text().split("\n"):
        line = line.strip()
        if not line:
            continue
        match = TOTAL.match(line) or DEVICE.match(line) or RESISTOR.match(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}: unreadable value in '{line}'") from None
        if not math.isfinite(value) or value < 0:
            raise RecordError(f"{path}: '{line}' is no noise voltage")
        if "path" in match.groupdict():
            if not re.search(r"_(1overf|thermal)$", match["path"]):
                devices[match["path"]] = value
        else:
            total = value
    if total is None:
        raise RecordError(f"{path}: no onoise_total line")
    if not devices:
        raise RecordError(f"{path}: no device contributions")
    return total, devices


def schematic_core(devices):
    """True when every core device has its schematic name."""
    return all(
        any(re.search(pattern, device) for _, pattern in CORE_GROUPS)
        for device in devices
        if re.search(CORE, device)
    )


def group_of(device, detailed=True):
    if not detailed and re.search(CORE, device):
        return "core"
    for name, pattern in GROUPS:
        if re.search(pattern, device):
            return name
    return "other"


def combine(runs):
    """Total rms of independent runs and the share of each group's noise power in it."""
    power = sum(total ** 2 for total, _ in runs)
    if power <= 0:
        raise RecordError("no noise at all")
    detailed = all(schematic_core(devices) for _, devices in runs)
    shares = {name: 0.0 for name, _ in GROUPS + [("core", ""), ("other", "")]}
    for _, devices in runs:
        for device, value in devices.items():
            shares[group_of(device, detailed)] += value ** 2 / power
    return math.sqrt(power), shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", default=["noise_sample.txt", "noise_hold.txt"])
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = [read_noise(folder / name) for name in arguments.files]
        total, shares = combine(runs)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, (part, _) in zip(arguments.files, runs):
        print(f"{Path(name).stem}_uv = {part * 1e6:.6g}")
    print(f"noise_uv = {total * 1e6:.6g}")
    for name, share in shares.items():
        print(f"share_{name}_pct = {share * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
