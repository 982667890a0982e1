"""Writes the datasheet's figures from the run folders of a signoff sim run of settle, loop, cal and record."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.record import RecordError, crossings, measure, read_waveforms, spectrum_db  # noqa: E402

SIZE = (6, 3.2)
DPI = 100
TRIM_BITS = ["lt5", "lt4", "lt3", "lt2", "lt1", "lt0"]


class PlotError(Exception):
    pass


def read(path, scale, names):
    waves = read_waveforms(path, names)
    if scale not in waves:
        raise PlotError(f"{path}: the first column is not {scale}")
    return waves


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file (did bench {bench} run at {corner} with its wrdata lines?)")
    return path


# settling

def settle_marks(time, clock, output, read_after=40e-9, final_before=1e-9):
    """The hold phase starts where the last falling clock edge leaves the high level, as the bench
    counts it. The output read_after into it is held against its value final_before the end."""
    threshold = clock.min() + 0.999 * (clock.max() - clock.min())
    falls = crossings(time, clock, threshold, rising=False)
    if not len(falls):
        raise PlotError("the clock never falls, so there is no hold phase")
    start = falls[-1]
    read = start + read_after
    final_at = time[-1] - final_before
    if read >= final_at:
        raise PlotError(f"the read point {read * 1e9:.1f} ns lies after the final point {final_at * 1e9:.1f} ns")
    final = float(np.interp(final_at, time, output))
    early = float(np.interp(read, time, output))
    return {"hold_start": float(start), "read": float(read), "final_at": float(final_at), "final": final,
            "early": early, "error_mv": abs(early - final) * 1e3}


def plot_settle(path, out, note, band_mv=0.6):
    waves = read(path, "time", ["clk_src", "vod"])
    time, output = waves["time"], waves["vod"]
    marks = settle_marks(time, waves["clk_src"], output)
    start = marks["hold_start"]
    shown = time >= start - 60e-9
    since = (time[shown] - start) * 1e9

    plt = pyplot()
    figure, (full, zoom) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)

    # whole step
    full.plot(since, output[shown], lw=1)
    full.axvline(0, color="0.5", lw=0.8, ls=":")
    full.axvline((marks["read"] - start) * 1e9, color="C3", lw=0.8, ls="--")
    full.set_xlabel("time from the start of hold (ns)")
    full.set_ylabel("outp - outn (V)")
    full.set_title("step of -0.6 to +0.6 V", fontsize=8)
    full.grid(alpha=0.3)

    # error against the final value
    held = time >= start
    error_mv = (output[held] - marks["final"]) * 1e3
    zoom.plot((time[held] - start) * 1e9, error_mv, lw=1)
    zoom.axhspan(-band_mv, band_mv, color="C2", alpha=0.15, label=f"+-{band_mv:g} mV")
    zoom.axvline((marks["read"] - start) * 1e9, color="C3", lw=0.8, ls="--",
                 label=f"{(marks['read'] - start) * 1e9:.0f} ns: {marks['error_mv']:.4f} mV")
    zoom.set_xlim(0, 120)
    zoom.set_ylim(-4 * band_mv, 4 * band_mv)
    zoom.set_xlabel("time from the start of hold (ns)")
    zoom.set_ylabel("error to final (mV)")
    zoom.set_title(f"final {marks['final']:.4f} V", fontsize=8)
    zoom.legend(fontsize=7, loc="upper right")
    zoom.grid(alpha=0.3)

    finish(figure, out, note)
    return marks


# hold loop

def loop_margin(frequency, magnitude, phase):
    """Crossover where the loop gain first falls through 1, interpolated on log scales, and the
    phase margin there, 180 degrees plus the loop phase as the loop bench defines it."""
    if np.any(magnitude <= 0) or np.any(frequency <= 0):
        raise PlotError("loop gain and frequency must be positive")
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise PlotError("the loop gain never falls through 1")
    index = falls[0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    crossover = 10 ** log_f
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return {"crossover": float(crossover), "phase": float(phase_at), "margin_deg": float(180 + phase_at),
            "dc_gain_db": float(20 * np.log10(magnitude[0]))}


def plot_loop(path, out, note):
    waves = read(path, "frequency", ["tmag", "tph"])
    frequency, magnitude, phase = waves["frequency"], waves["tmag"], waves["tph"]
    marks = loop_margin(frequency, magnitude, phase)
    crossover_mhz = marks["crossover"] / 1e6

    plt = pyplot()
    figure, (gain, angle) = plt.subplots(2, 1, figsize=(6, 3.8), dpi=DPI, sharex=True)

    gain.semilogx(frequency, 20 * np.log10(magnitude), lw=1)
    gain.axhline(0, color="0.5", lw=0.8)
    gain.axvline(marks["crossover"], color="C3", lw=0.8, ls="--")
    gain.plot([marks["crossover"]], [0], "o", color="C3", ms=4)
    gain.annotate(f"{crossover_mhz:.0f} MHz", (marks["crossover"], 0), xytext=(-60, -18),
                  textcoords="offset points", fontsize=8, color="C3")
    gain.set_ylabel("loop gain (dB)")
    gain.grid(alpha=0.3, which="both")

    angle.semilogx(frequency, phase, lw=1)
    angle.axhline(-180, color="0.5", lw=0.8)
    angle.axvline(marks["crossover"], color="C3", lw=0.8, ls="--")
    angle.annotate("", (marks["crossover"], marks["phase"]), xytext=(marks["crossover"], -180),
                   arrowprops={"arrowstyle": "<->", "color": "C3", "lw": 0.8})
    angle.text(marks["crossover"] * 0.8, (marks["phase"] - 180) / 2, f"margin {marks['margin_deg']:.1f} deg",
               ha="right", va="center", fontsize=8, color="C3")
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    angle.grid(alpha=0.3, which="both")

    finish(figure, out, note)
    return marks


# calibration

def level_at(time, value, moments, threshold):
    return np.interp(moments, time, value) > threshold


def code_at(time, bits, moments, threshold):
    code = np.zeros(len(moments), dtype=int)
    for bit in bits:
        code = 2 * code + level_at(time, bit, moments, threshold)
    return code


def cal_decisions(waves, bits=TRIM_BITS):
    """The trial code at each strobe, the comparator's decision as the strobe falls and the code
    kept. The code is read just before each rise of the strobe and the decision at its fall, because
    the trim bits change on the same clock edge that ends the strobe."""
    time = waves["time"]
    high = waves["en"].max()
    threshold = high / 2
    en_rises = crossings(time, waves["en"], threshold, rising=True)
    if not len(en_rises):
        raise PlotError("en never rises")
    done_rises = crossings(time, waves["done"], threshold, rising=True)
    if not len(done_rises):
        raise PlotError("done never rises")
    rises = crossings(time, waves["strobe"], threshold, rising=True)
    falls = crossings(time, waves["strobe"], threshold, rising=False)
    if len(rises) != len(bits) or len(falls) != len(bits) or np.any(falls <= rises):
        raise PlotError(f"{len(rises)} strobes rise and {len(falls)} fall, one for each of {len(bits)} bits expected")

    levels = [waves[name] for name in bits]
    trial = code_at(time, levels, rises, threshold)
    decision = level_at(time, waves["cmp"], falls, threshold).astype(int)
    final = int(code_at(time, levels, [time[-1]], threshold)[0])

    # the search as the logic runs it: keep the bit under trial when cmp is low, then try the next one
    top = len(bits) - 1
    kept = []
    for step in range(len(bits)):
        weight = 1 << (top - step)
        expected = (kept[-1] if kept else 0) | weight
        if trial[step] != expected:
            raise PlotError(f"strobe {step + 1} tries code {trial[step]} where the decisions so far give {expected}")
        kept.append(int(trial[step]) & ~weight | (weight if decision[step] == 0 else 0))
    if final != kept[-1]:
        raise PlotError(f"the final code {final} is not the {kept[-1]} that the decisions give")
    return {"en": float(en_rises[0]), "done": float(done_rises[0]), "rises": rises, "strobes": falls, "trial": trial,
            "decision": decision, "kept": kept, "final": final, "threshold": threshold,
            "done_us": float(done_rises[0] - en_rises[0]) * 1e6}


def plot_cal(path, out, note):
    waves = read(path, "time", ["en", "strobe", "cmp", "done", *TRIM_BITS, "vod"])
    marks = cal_decisions(waves)
    time = waves["time"]
    start = marks["en"] - 0.2e-6
    shown = time >= start
    micro = time[shown] * 1e6
    high = 2 * marks["threshold"]

    plt = pyplot()
    figure, (logic, code, output) = plt.subplots(3, 1, figsize=(6, 4.6), dpi=DPI, sharex=True,
                                                 gridspec_kw={"height_ratios": [1.2, 1, 1]})

    # logic levels
    names = ["en", "done", "strobe", "cmp"]
    for row, name in enumerate(names):
        offset = 1.5 * (len(names) - 1 - row)
        logic.plot(micro, waves[name][shown] / high + offset, lw=0.8)
    logic.set_yticks([1.5 * (len(names) - 1 - row) + 0.5 for row in range(len(names))], names, fontsize=8)
    logic.set_ylim(-0.3, 1.5 * len(names))
    for strobe, decision in zip(marks["strobes"], marks["decision"]):
        logic.text(strobe * 1e6 + 0.05, 1.6, f"cmp {decision}", fontsize=7, color="C3")
    logic.set_title(f"search from en to done in {marks['done_us']:.2f} us, final code {marks['final']}", fontsize=8)

    # trim code
    levels = [waves[name] for name in TRIM_BITS]
    continuous = code_at(time[shown], [level[shown] for level in levels], time[shown], marks["threshold"])
    code.plot(micro, continuous, lw=1, drawstyle="steps-post")
    code.plot(marks["rises"] * 1e6, marks["trial"], "o", ms=3, color="C3")
    code.set_ylabel("trim code", fontsize=8)
    code.set_ylim(-2, 66)
    code.set_yticks([0, 16, 32, 48, 64])
    code.grid(alpha=0.3)

    # integrated output
    output.plot(micro, waves["vod"][shown] * 1e3, lw=0.8)
    output.set_ylabel("outp - outn (mV)", fontsize=8)
    output.set_xlabel("time (us)")
    output.grid(alpha=0.3)

    finish(figure, out, note)
    return marks


# record spectrum

def plot_record(path, out, note):
    figures, held = measure(path)
    levels = spectrum_db(held)
    signal = int(np.argmax(levels))
    others = np.delete(np.arange(len(levels)), [0, signal])
    spur = int(others[np.argmax(levels[others])])

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.stem(np.arange(len(levels)), levels, bottom=-140, basefmt=" ")
    axes.plot([spur], [levels[spur]], "o", color="C3", ms=4)
    axes.annotate(f"SFDR {figures['sfdr_db']:.1f} dB (bin {spur})", (spur, levels[spur]), xytext=(8, 8),
                  textcoords="offset points", fontsize=8, color="C3")
    axes.set_xlabel("bin (10 MS/s, 64 points)")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    finish(figure, out, note)
    return figures


# output

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(figure, out, note):
    figure.text(0.01, 0.005, note, fontsize=6, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    import matplotlib.pyplot as plt
    plt.close(figure)


PLOTS = [
    ("settle", "settle.txt", "settle_transient.png", plot_settle),
    ("loop", "loop.txt", "hold_loop_bode.png", plot_loop),
    ("cal", "cal.txt", "cal_trace.png", plot_cal),
    ("record", "record.txt", "record_spectrum.png", plot_record),
]


def report(bench, marks):
    if bench == "settle":
        return (f"hold from {marks['hold_start'] * 1e9:.2f} ns, final {marks['final']:.6f} V, "
                f"error {marks['error_mv']:.5f} mV at {marks['read'] * 1e9:.2f} ns")
    if bench == "loop":
        return (f"crossover {marks['crossover'] / 1e6:.1f} MHz, margin {marks['margin_deg']:.2f} deg, "
                f"DC gain {marks['dc_gain_db']:.1f} dB")
    if bench == "cal":
        steps = ", ".join(f"{trial}:{decision}" for trial, decision in zip(marks["trial"], marks["decision"]))
        return f"trial:cmp {steps}, final code {marks['final']}, done {marks['done_us']:.3f} us after en"
    return ", ".join(f"{name} {value:.4g}" for name, value in marks.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--date", required=True, help="date of the run, printed on each figure")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=[bench for bench, *_ in PLOTS])
    parser.add_argument("--source", default="make plots",
                        help="the run that made the folder, printed on each figure (default: make plots)")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    if not out.is_dir():
        print(f"datasheet_plots: {out}: no such folder", file=sys.stderr)
        return 1
    for bench, data, png, plot in PLOTS:
        if arguments.only and bench not in arguments.only:
            continue
        note = (f"scripts/datasheet_plots.py, bench {bench}, {arguments.corner}, extracted OTA core, "
                f"{arguments.source}, {arguments.date}")
        try:
            marks = plot(run_file(arguments.run, bench, arguments.corner, data), out / png, note)
        except (PlotError, RecordError) as error:
            print(f"datasheet_plots: {bench}: {error}", file=sys.stderr)
            return 1
        print(f"{out / png}: {report(bench, marks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
