"""Noise estimate of the held sample: the kT/C charge frozen by bottom-plate sampling and the hold-phase output
noise from .noise, with the share of each device group and the flicker part of the hold noise."""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from analysis.record import RecordError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CAPS = "noise_caps.txt"
SAMPLE = "noise_sample.txt"
HOLD = "noise_hold.txt"
HOLD_SPECTRUM = "noise_hold_spectrum.txt"
NETLIST = "cells.spice"

FLICKER_CORNER = 1e6

# ngspice's own sum of the contributions and ours agree to rounding
TOLERANCE = 0.01

VALUE = re.compile(r"^(?P<name>[A-Za-z_][\w.]*) = (?P<value>\S+)$")
CONTRIBUTION = re.compile(r"^onoise_total[._](?P<key>\S+) = (?P<value>\S+)$")

# core devices by the net on their gate
GATE_GROUPS = {
    "inp": "pair",
    "inn": "pair",
    "vbp": "tail",
    "vbn": "sinks",
    "ctrl": "sources",
    "ncasp": "cascodes",
    "ncasn": "cascodes",
    "pcasp": "cascodes",
    "pcasn": "cascodes",
}
CORE_GROUPS = ["pair", "tail", "sinks", "sources", "cascodes"]

# the rest by instance path, first match wins
PATH_GROUPS = [
    ("aux", r"\.xaux"),
    ("trim", r"\.xtrims?\."),
    ("bias", r"\.xbias\."),
    ("comparator", r"\.xcompares?\."),
    ("switches", r"^m\.xsw"),
    ("source", r"^rh?in[pn]$"),
]
GROUPS = CORE_GROUPS + [name for name, _ in PATH_GROUPS] + ["other"]

CORE = re.compile(r"\.xcore\.(?P<device>[^.]+)\.")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: unreadable value '{text}'") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: value '{text}' is not finite")
    return value


def read_values(path, names):
    """The named 'name = value' lines of an ngspice print."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    for line in path.read_text().split("\n"):
        match = VALUE.match(line.strip())
        if match and match["name"] in names:
            values[match["name"]] = number(match["value"], path)
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return values


def read_caps(path):
    """(Cs, Cb, temperature in C) as the bench measured them."""
    values = read_values(path, ["cs_f", "cb_f", "temp_c"])
    return values["cs_f"], values["cb_f"], values["temp_c"]


def sampled_noise(cs, cb, temp_c):
    """Differential rms of the charge frozen on both sides by the bottom-plate switches, referred to the output.

    Each summing node holds kT (Cs + Cb) of charge noise when its switch opens, and in hold that charge sits
    on Cs alone."""
    kelvin = temp_c + ZERO_CELSIUS
    if not (cs > 0 and cb >= 0 and kelvin > 0):
        raise RecordError(f"no sampled noise from Cs = {cs:g} F, Cb = {cb:g} F at {temp_c:g} C")
    return math.sqrt(2 * BOLTZMANN * kelvin * (cs + cb)) / cs


class Run(NamedTuple):
    """Integrated output noise of one .noise run: the total, each device's part and the flicker power."""

    total: float
    devices: dict
    flicker: float


def read_noise(path):
    """A Run from a 'print all' of the integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    total, values = None, {}
    for line in path.read_text().split("\n"):
        line = line.strip()
        if line.startswith("onoise_total = "):
            total = number(line.split("=", 1)[1].strip(), path)
            continue
        match = CONTRIBUTION.match(line)
        if match:
            value = number(match["value"], path)
            if value < 0:
                raise RecordError(f"{path}: '{line}' is no noise voltage")
            values[match["key"]] = value
    if total is None:
        raise RecordError(f"{path}: no onoise_total line")

    # A device's parts (m.x1.msky130_fd_pr__nfet_01v8.id, rinp_thermal) follow its own key.
    devices, flicker = {}, 0.0
    for key, value in values.items():
        owner = [key[:index] for index, char in enumerate(key) if char in "._" and key[:index] in values]
        if not owner:
            devices[key] = value
        elif key.endswith("1overf"):
            flicker += value ** 2
    if not devices:
        raise RecordError(f"{path}: no device contributions")
    power = sum(value ** 2 for value in devices.values())
    if abs(power - total ** 2) > TOLERANCE * total ** 2:
        raise RecordError(f"{path}: the devices add to {math.sqrt(power):.4g} V against onoise_total {total:.4g} V")
    return Run(total, devices, flicker)


def read_spectrum(path):
    """(frequency, density in V/sqrt(Hz)) of a wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise RecordError(f"{path}: expected the columns frequency and onoise_spectrum")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise RecordError(f"{path}: expected two columns and at least two rows")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(density <= 0) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequencies must rise from above 0 and densities be positive")
    return frequency, density


def band_power(frequency, density, upper=math.inf):
    """Noise power from the first frequency up to upper, each step taken as a power law as ngspice does."""
    power = 0.0
    for low, high, first, second in zip(frequency[:-1], frequency[1:], density[:-1] ** 2, density[1:] ** 2):
        if low >= upper:
            break
        slope = math.log(second / first) / math.log(high / low)
        top = min(high, upper)
        if abs(slope + 1) < 1e-9:
            power += first * low * math.log(top / low)
        else:
            power += first * low / (slope + 1) * ((top / low) ** (slope + 1) - 1)
    return power


def below_share(frequency, density, total, corner=FLICKER_CORNER):
    """Share of the noise power below corner, after checking the spectrum against the run's total."""
    power = band_power(frequency, density)
    if abs(power - total ** 2) > TOLERANCE * total ** 2:
        raise RecordError(f"the spectrum integrates to {math.sqrt(power):.4g} V against onoise_total {total:.4g} V")
    return band_power(frequency, density, corner) / power


def subckt_lines(path, name):
    """Lines of one subcircuit, continuations joined, or an error when the netlist does not hold it."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = []
    for line in path.read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split("$")[0].lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside and words and not words[0].startswith("*"):
            body.append(words)
    raise RecordError(f"{path}: no complete subcircuit {name}")


def core_groups(netlist):
    """{device: group} of the OTA core by the net on each transistor's gate, so that an extracted core, whose
    devices are renumbered, splits as the schematic does."""
    groups = {}
    for words in subckt_lines(netlist, "ota_core"):
        if not words[0].startswith("x"):
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        if len(terminals) == 5 and re.search(r"fet", terminals[-1]):
            groups[words[0]] = GATE_GROUPS.get(terminals[1], "other")
        else:
            groups[words[0]] = "other"
    if not any(group in CORE_GROUPS for group in groups.values()):
        raise RecordError(f"{netlist}: no transistor of ota_core has a known gate net")
    return groups


def group_of(key, core):
    match = CORE.search(key)
    if match:
        if match["device"] not in core:
            raise RecordError(f"{key}: no device {match['device']} in the ota_core netlist")
        return core[match["device"]]
    for name, pattern in PATH_GROUPS:
        if re.search(pattern, key):
            return name
    return "other"


def combine(sampled, sample_run, hold_run, core):
    """Total rms and each group's share of the total power. The sampled power is split as the sample run splits
    its own total."""
    power = sampled ** 2 + hold_run.total ** 2
    if power <= 0:
        raise RecordError("no noise at all")
    if sample_run.total <= 0:
        raise RecordError("the sample run has no noise to split the sampled part by")
    shares = dict.fromkeys(GROUPS, 0.0)
    scale = sampled ** 2 / sample_run.total ** 2
    for run, weight in ((sample_run, scale), (hold_run, 1.0)):
        for key, value in run.devices.items():
            shares[group_of(key, core)] += weight * value ** 2 / power
    return math.sqrt(power), shares


def estimate(folder, netlist=None):
    """Figures of a run folder; the shares only when the netlist of its cells is given."""
    folder = Path(folder)
    cs, cb, temp_c = read_caps(folder / CAPS)
    sampled = sampled_noise(cs, cb, temp_c)
    sample_run = read_noise(folder / SAMPLE)
    hold_run = read_noise(folder / HOLD)
    frequency, density = read_spectrum(folder / HOLD_SPECTRUM)
    figures = {
        "cs_ff": cs * 1e15,
        "cb_ff": cb * 1e15,
        "sampled_uv": sampled * 1e6,
        "sampled_run_uv": sample_run.total * 1e6,
        "hold_uv": hold_run.total * 1e6,
        "hold_below_1mhz_pct": below_share(frequency, density, hold_run.total) * 100,
        "hold_flicker_pct": hold_run.flicker / hold_run.total ** 2 * 100,
        "noise_uv": math.hypot(sampled, hold_run.total) * 1e6,
    }
    if netlist is not None:
        _, shares = combine(sampled, sample_run, hold_run, core_groups(netlist))
        figures.update({f"share_{name}_pct": share * 100 for name, share in shares.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help=f"cells of the run, {NETLIST} of the run folder by default")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = estimate(folder, Path(arguments.netlist) if arguments.netlist else folder / NETLIST)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
