"""Parameter fits of the channel model, its runs in Icarus, its agreement with the transistors and its spectrum."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from analysis.record import RecordError, sfdr_db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "record_tb.sv", ROOT / "model" / "kethold_channel.sv", ROOT / "rtl" / "cal_sar.sv"]

# every parameter of kethold_channel, in the order printed
PARAMETERS = ["gain_db", "beta", "tau_ns", "hold_ns", "trim_step_mv", "trim_polarity", "offset_mv", "a3",
              "noise_uv", "sample_delay_ns", "seed"]


def settle_time_constant(time, vod, start, upper=10e-3, lower=20e-6):
    """Time constant of the linear tail of a settling step. The error against the last value is fitted as an
    exponential from where it first falls below upper to where it first falls below lower."""
    time, vod = np.asarray(time, dtype=float), np.asarray(vod, dtype=float)
    after = time >= start
    if after.sum() < 10:
        raise RecordError("too few points after the start of the step")
    time, error = time[after], np.abs(vod[after] - vod[-1])
    if error[0] <= upper:
        raise RecordError(f"the error starts at {error[0] * 1e3:.3g} mV, under the {upper * 1e3:g} mV where the fit begins")
    # the last value is only a reference if the second half has settled to it
    if np.any(error[len(error) // 2:] > lower):
        raise RecordError(f"the step has not settled within {lower * 1e6:g} uV over the second half of the run")
    first = int(np.argmax(error <= upper))
    last = first + int(np.argmax(error[first:] <= lower))
    if last - first < 5:
        raise RecordError(f"only {last - first} points between {upper * 1e3:g} mV and {lower * 1e6:g} uV")
    slope, _ = np.polyfit(time[first:last], np.log(error[first:last]), 1)
    if slope >= 0:
        raise RecordError("the error does not decay")
    return -1.0 / slope


def fundamental(samples):
    """(bin, amplitude, phase) of the largest bin of a coherent record, as amplitude * cos(2 pi bin k / N + phase)."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 8:
        raise RecordError(f"{len(samples)} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample is not finite")
    spectrum = np.fft.rfft(samples)
    signal = 1 + int(np.argmax(np.abs(spectrum[1:])))
    amplitude = 2 * abs(spectrum[signal]) / len(samples)
    if amplitude <= 0:
        raise RecordError("the record holds no signal")
    return signal, amplitude, float(np.angle(spectrum[signal]))


def third_order(samples):
    """a3 of y = x + a3 x^3 from the third harmonic in phase with the fundamental (sin^3 = (3 sin - sin 3) / 4)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    signal, amplitude, phase = fundamental(samples)
    third = (3 * signal) % count
    if third in (0, signal, count - signal) or 2 * third == count:
        raise RecordError(f"the third harmonic of bin {signal} folds onto the signal, DC or Nyquist in {count} points")
    angle = 2 * math.pi * signal * np.arange(count) / count + phase + math.pi / 2
    in_phase = 2 / count * np.sum(samples * np.sin(3 * angle))
    return -4 * in_phase / amplitude ** 3


def spectrum_figures(samples):
    """SNDR, SFDR and ENOB of a coherent record. DC is left out and everything else but the signal bin is noise
    and distortion."""
    samples = np.asarray(samples, dtype=float)
    signal, _, _ = fundamental(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    rest = power[1:].sum() - power[signal]
    if rest <= 0:
        raise RecordError("the record holds no noise or distortion to measure against")
    sndr = 10 * math.log10(power[signal] / rest)
    return {"sndr_db": sndr, "sfdr_db": sfdr_db(samples), "enob": (sndr - 1.76) / 6.02, "signal_bin": signal}


def read_model_record(path):
    """(sampling edges in s, held values in V) of a file written by model/record_tb.sv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != ["edge_ns", "held_v"]:
        raise RecordError(f"{path}: no header 'edge_ns held_v'")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 1:
        raise RecordError(f"{path}: expected two columns in every row")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: the sampling edges do not rise")
    return table[:, 0] * 1e-9, table[:, 1]


def agreement_mv(edges, held, model_edges, model_held, tolerance=50e-12):
    """rms in mV of the model's held value minus the transistors', sample by sample, matched by sampling edge."""
    edges, held = np.asarray(edges, dtype=float), np.asarray(held, dtype=float)
    model_edges, model_held = np.asarray(model_edges, dtype=float), np.asarray(model_held, dtype=float)
    if len(edges) == 0 or len(model_edges) == 0:
        raise RecordError("no samples to compare")
    nearest = np.abs(edges[:, None] - model_edges[None, :]).argmin(axis=1)
    apart = np.abs(model_edges[nearest] - edges)
    if np.any(apart > tolerance):
        worst = int(np.argmax(apart))
        raise RecordError(f"no model sample at the edge {edges[worst] * 1e9:.4f} ns")
    return 1e3 * math.sqrt(np.mean((model_held[nearest] - held) ** 2))


def compile_model(folder):
    """The model bench compiled by Icarus into folder. Returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "record_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise RecordError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return output


def run_model(vvp, folder, parameters, out, **options):
    """Run the compiled model bench with the given parameters and options (points, bin, amplitude_v, noise,
    search, start_ns). Returns (figures it printed, sampling edges, held values)."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise RecordError(f"no value for the model parameter {', '.join(missing)}")
    arguments = [f"+{name}={parameters[name]:.12g}" if name != "seed" else f"+seed={int(parameters[name])}"
                 for name in PARAMETERS]
    arguments += [f"+{name}={value}" for name, value in options.items()] + [f"+out={out}"]
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True, cwd=folder, timeout=600)
    log = done.stdout + done.stderr
    (Path(folder) / (Path(out).stem + ".log")).write_text(log)
    if done.returncode != 0 or "FATAL" in log or "record_points" not in log:
        raise RecordError(f"the model bench failed: {log.strip()[-400:]}")
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log)}
    edges, held = read_model_record(Path(folder) / out)
    return figures, edges, held


def plot_spectrum(samples, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = np.asarray(samples, dtype=float)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    levels = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude.max())
    frequency = np.arange(len(levels)) * 10.0 / len(samples)
    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    axes.plot(frequency, levels, linewidth=0.6)
    axes.set_xlabel("frequency (MHz, 10 MS/s)")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-150, 5)
    axes.set_xlim(0, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="held samples written by model/record_tb.sv")
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    parser.add_argument("--title", default="model record")
    arguments = parser.parse_args(argv)
    try:
        _, held = read_model_record(arguments.file)
        figures = spectrum_figures(held)
    except RecordError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"points = {len(held)}")
    for name in ("sndr_db", "sfdr_db", "enob"):
        print(f"{name} = {figures[name]:.6g}")
    if arguments.plot:
        plot_spectrum(held, arguments.plot, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
