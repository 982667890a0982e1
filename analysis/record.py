"""Held-sample figures of a coherent sine record: rms error against an ideal sample-and-hold and SFDR."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise RecordError(f"{path}: expected {len(header)} columns in every row")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    time = table[:, header.index(header[0])]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in [header[0], *names]}


def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def held_samples(time, clock, output, threshold, read_before, count):
    """The last count held values: each is read read_before ahead of the clock's rising edge that ends
    the hold phase, which starts at the falling edge (the sampling edge) before it."""
    falls = crossings(time, clock, threshold, rising=False)
    rises = crossings(time, clock, threshold, rising=True)
    pairs = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            pairs.append((fall, later[0]))
    if len(pairs) < count:
        raise RecordError(f"only {len(pairs)} complete hold phases, {count} needed")
    pairs = np.array(pairs[-count:])
    reads = pairs[:, 1] - read_before
    if np.any(reads <= pairs[:, 0]):
        raise RecordError("the read point lies before the hold phase starts")
    return pairs[:, 0], np.interp(reads, time, output)


def fit_instant(time, source, edges, held, span=10e-9):
    """The sampling instant, after each sampling edge, at which an ideal sample-and-hold of the source
    best matches the held values. Returns (instant, rms error)."""

    def error(delay):
        return math.sqrt(np.mean((held - np.interp(edges + delay, time, source)) ** 2))

    grid = np.linspace(-span, span, 401)
    errors = [error(delay) for delay in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]

    # golden-section refinement
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    delay = (low + high) / 2
    if abs(delay) >= span * 0.999:
        raise RecordError(f"the fitted sampling instant runs into the search span of +-{span * 1e9:g} ns")
    return delay, error(delay)


def spectrum_db(samples):
    """Magnitude of each bin from DC to Nyquist, in dB against the largest."""
    magnitude = np.abs(np.fft.rfft(samples - np.mean(samples)))
    return 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude.max())


def sfdr_db(samples):
    """Spurious-free dynamic range of a coherent record: the signal bin against the largest other bin, DC left out."""
    if len(samples) < 8:
        raise RecordError(f"{len(samples)} samples are too few for a spectrum")
    magnitude = np.abs(np.fft.rfft(np.asarray(samples, dtype=float)))[1:]
    signal = int(np.argmax(magnitude))
    spurs = np.delete(magnitude, signal)
    if magnitude[signal] <= 0:
        raise RecordError("the record holds no signal")
    return 20 * math.log10(magnitude[signal] / max(spurs.max(), 1e-30 * magnitude[signal]))


def measure(path, count=64, read_before=1e-9, threshold=None):
    waves = read_waveforms(path, ["clk_src", "vin_diff", "vout_diff"])
    time = waves["time"]
    clock = waves["clk_src"]
    if threshold is None:
        threshold = (clock.max() + clock.min()) / 2
    edges, held = held_samples(time, clock, waves["vout_diff"], threshold, read_before, count)
    instant, rms = fit_instant(time, waves["vin_diff"], edges, held)
    return {"held_error_mv": rms * 1e3, "sfdr_db": sfdr_db(held), "sample_instant_ns": instant * 1e9,
            "held_pp_v": float(held.max() - held.min())}, held


def plot_spectrum(held, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = spectrum_db(held)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(np.arange(len(levels)), levels, bottom=-140, basefmt=" ")
    axes.set_xlabel("bin (10 MS/s, 64 points)")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-140, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: record.txt in $SIGNOFF_DIR)")
    parser.add_argument("--count", type=int, default=64)
    parser.add_argument("--prefix", default="", help="text before each figure's name")
    parser.add_argument("--plot", help="write the spectrum of the held samples to this PNG")
    parser.add_argument("--title", default="held samples")
    arguments = parser.parse_args(argv)
    path = arguments.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "record.txt"
    try:
        figures, held = measure(path, arguments.count)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value:.6g}")
    if arguments.plot:
        plot_spectrum(held, arguments.plot, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
