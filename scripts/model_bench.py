#!/usr/bin/env python3
"""Command of the model bench: the block decks that give the model's parameters at one corner, the transistor
record, and the model against it and on a long record."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import model, noise, record  # noqa: E402
from analysis.record import RecordError  # noqa: E402

# ngspice lines that void a run, as signoff reads them
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|measure.*failed|"
                   r"^Warning from checkvalid")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

LONG_POINTS = 4096
LONG_BIN = 1983
READ_BEFORE = 1e-9
HALF_PERIOD = 50e-9


def deck_lines(path, leaves, top=True):
    """A deck with the project's .include files written out, less its title, .end and the leaf cells, which come
    from the netlist that signoff gives."""
    lines = path.read_text().split("\n")
    if top:
        lines = lines[1:]
    skipping = False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in leaves:
            skipping = True
        if skipping:
            skipping = first != ".ends"
            continue
        if first in (".include", ".inc") and len(words) > 1:
            yield from deck_lines((path.parent / words[1].strip("\"'")).resolve(), leaves, top=False)
        elif first != ".end":
            yield line


class Decks:
    """Runs the project's decks one after another through signoff's header and netlist."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.leaves = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
        if not self.leaves:
            raise RecordError(f"{netlist}: no subcircuit")

    def run(self, name, deck, needed, extra=(), minutes=20):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        body = list(deck_lines(ROOT / deck, self.leaves))
        if extra:
            last = max(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
            body[last:last] = list(extra)
        text = [f"{name} deck of the model bench, from {deck}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                *body, ".end", ""]
        (folder / f"{name}.sp").write_text("\n".join(text))
        started = time.time()
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise RecordError(f"{name}: ngspice ran past {minutes} minutes") from None
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
        if done.returncode != 0 or errors:
            raise RecordError(f"{name}: ngspice failed ({errors[0] if errors else f'exit code {done.returncode}'}), see {folder}/{name}.log")
        values = {}
        for line in log.split("\n"):
            match = VALUE.match(line)
            if match:
                try:
                    values[match[1].lower()] = float(match[2].rstrip(","))
                except ValueError:
                    pass
        absent = [key for key in needed if key not in values or not math.isfinite(values[key])]
        if absent:
            raise RecordError(f"{name}: no {', '.join(absent)} in {folder}/{name}.log")
        print(f"model bench: {name} took {time.time() - started:.0f} s", file=sys.stderr)
        return values, folder


def parameters(decks):
    """Every parameter of the model from the block decks of this corner."""
    found = {}

    sampler, _ = decks.run("sampler", "benches/sampler.sp", ["sample_delay_ns", "beta", "tclk", "ts2r"])
    found["sample_delay_ns"] = sampler["sample_delay_ns"]
    found["beta"] = sampler["beta"]
    # settling runs from the rise of s2 to the read point, 1 ns before the end of hold
    found["hold_ns"] = (HALF_PERIOD - READ_BEFORE) * 1e9 - (sampler["ts2r"] - sampler["tclk"]) * 1e9

    gain, _ = decks.run("ota_gain", "benches/ota_gain.sp", ["gain_db"])
    found["gain_db"] = gain["gain_db"]

    _, folder = decks.run("settle", "benches/settle.sp", ["error_mv"],
                          extra=["set wr_singlescale", "set wr_vecnames", "wrdata settle.txt vod"])
    waves = record.read_waveforms(folder / "settle.txt", ["vod"])
    found["tau_ns"] = model.settle_time_constant(waves["time"], waves["vod"], start=2.0501e-6) * 1e9

    trim, _ = decks.run("trim_step", "benches/trim_step.sp", ["step_mv", "polarity", "offset_mv"], minutes=5)
    found["trim_step_mv"] = trim["step_mv"]
    found["trim_polarity"] = trim["polarity"]
    found["offset_mv"] = trim["offset_mv"]

    _, folder = decks.run("noise", "benches/noise.sp", [])
    found["noise_uv"] = noise.estimate(folder)["noise_uv"]

    found["seed"] = 1
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 1
    started = time.time()
    try:
        decks = Decks(folder, header, netlist)
        found = parameters(decks)

        # transistor record at zero trim, read as analysis.record reads it
        values, record_folder = decks.run("record", "benches/record.sp", ["power_mw"], minutes=40)
        waves = record.read_waveforms(record_folder / "record.txt", ["clk_src", "vin_diff", "vout_diff"])
        clock = waves["clk_src"]
        edges, held = record.held_samples(waves["time"], clock, waves["vout_diff"], (clock.max() + clock.min()) / 2,
                                          READ_BEFORE, 64)
        figures, _ = record.measure(record_folder / "record.txt")
        found["a3"] = model.third_order(held)

        # the model on the same record: logic in reset, noise off
        vvp = model.compile_model(folder / "model")
        _, model_edges, model_held = model.run_model(vvp, folder / "model", found, "record64.txt", points=64, bin=31,
                                                     amplitude_v=0.6, noise=0, search=0,
                                                     start_ns=f"{edges[0] * 1e9 - 1:.4f}")
        agree = model.agreement_mv(edges, held, model_edges, model_held)

        # long record with the start-up search and noise
        long_run, _, long_held = model.run_model(vvp, folder / "model", found, "record4096.txt", points=LONG_POINTS,
                                                 bin=LONG_BIN, amplitude_v=0.6, noise=1, search=1)
        spectrum = model.spectrum_figures(long_held)
    except (RecordError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"agree_rms_mv = {agree:.6g}")
    for name in model.PARAMETERS:
        print(f"{name} = {found[name]:.6g}")
    print(f"record_instant_ns = {figures['sample_instant_ns']:.6g}")
    print(f"record_held_error_mv = {figures['held_error_mv']:.6g}")
    print(f"search_code = {long_run['search_code']:.0f}")
    for name in ("sndr_db", "sfdr_db", "enob"):
        print(f"{name} = {spectrum[name]:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.3g}")
    print(f"model bench: {time.time() - started:.0f} s in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
