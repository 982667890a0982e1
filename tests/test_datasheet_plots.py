import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNER = "tt_27C_1v80"
VDD = 1.8


def write(path, scale, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join([scale[0], *names]) + "\n")
        for row in range(len(scale[1])):
            out.write(" ".join(f"{value:.9e}" for value in [scale[1][row], *(columns[name][row] for name in names)]))
            out.write("\n")
    return path


def ramp(time, at, width=0.2e-9):
    return np.clip((time - at) / width + 0.5, 0, 1)


# settling: the clock falls at 10 ns, rises at 20 ns and falls again at 100 ns, where the hold starts
def write_settle(path, final=0.5973, tau=5e-9, columns=("clk_src", "vod")):
    time = np.arange(0, 600e-9, 0.1e-9)
    clock = VDD * (1 - ramp(time, 10e-9) + ramp(time, 20e-9) - ramp(time, 100e-9))
    output = np.where(time < 100e-9, -0.6, final - (final + 0.6) * np.exp(-(time - 100e-9) / tau))
    table = {"clk_src": clock, "vod": output}
    return write(path, ("time", time), {name: table[name] for name in columns})


def test_settle_reads_from_the_last_falling_edge(tmp_path):
    waves = plots.read(write_settle(tmp_path / "settle.txt"), "time", ["clk_src", "vod"])
    marks = plots.settle_marks(waves["time"], waves["clk_src"], waves["vod"])
    assert marks["hold_start"] == pytest.approx(99.9e-9, abs=0.01e-9)
    assert marks["read"] == pytest.approx(139.9e-9, abs=0.01e-9)
    assert marks["final"] == pytest.approx(0.5973, abs=1e-6)
    assert marks["error_mv"] == pytest.approx((0.5973 + 0.6) * math.exp(-39.9 / 5) * 1e3, rel=0.01)


def test_settle_error_keeps_its_size_for_a_negative_step(tmp_path):
    waves = plots.read(write_settle(tmp_path / "settle.txt", final=-0.3), "time", ["clk_src", "vod"])
    marks = plots.settle_marks(waves["time"], waves["clk_src"], waves["vod"])
    assert marks["final"] == pytest.approx(-0.3, abs=1e-6)
    assert marks["error_mv"] == pytest.approx(0.3 * math.exp(-39.9 / 5) * 1e3, rel=0.01)


def test_settle_without_a_falling_clock_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.settle_marks(time, VDD * ramp(time, 50e-9), time)


# hold loop: two poles, a known crossover and margin
def two_poles(gain=1e4, first=1e4, second=1e8):
    frequency = np.logspace(1, 10, 361)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    b = 1 / first**2 + 1 / second**2
    a = 1 / (first * second) ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first)) - math.degrees(math.atan(crossover / second))
    return frequency, magnitude, phase, crossover, margin


@pytest.mark.parametrize("second", [1e8, 3e8])
def test_loop_crossover_and_margin(second):
    frequency, magnitude, phase, crossover, margin = two_poles(second=second)
    marks = plots.loop_margin(frequency, magnitude, phase)
    assert marks["crossover"] == pytest.approx(crossover, rel=0.005)
    assert marks["margin_deg"] == pytest.approx(margin, abs=0.3)
    assert marks["dc_gain_db"] == pytest.approx(80, abs=0.01)


def test_loop_without_a_crossover_fails():
    frequency, magnitude, phase, *_ = two_poles()
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.loop_margin(frequency, magnitude / 2e4, phase)


# calibration: the logic's search, with cmp high wherever the trial code lies above the target
SLOT = 800e-9
EN = 0.2e-6


def search(target):
    kept, trials, decisions = 0, [], []
    for bit in range(5, -1, -1):
        trial = kept | 1 << bit
        decision = int(trial > target)
        trials.append(trial)
        decisions.append(decision)
        kept = trial if decision == 0 else kept
    return trials, decisions, kept


def write_cal(path, target, invert_cmp=False, strobes=6, columns=None):
    time = np.arange(0, EN + 200e-9 + 6 * SLOT + 500e-9, 1e-9)
    trials, decisions, final = search(target)
    first = EN + 200e-9
    ends = [first + (step + 1) * SLOT for step in range(6)]

    code = np.where(time < first, 31, trials[0])
    strobe = np.zeros_like(time)
    cmp = np.zeros_like(time)
    for step, end in enumerate(ends):
        later = trials[step + 1] if step < 5 else final
        code = np.where(time >= end, later, code)
        if step < strobes:
            strobe += ramp(time, end - 100e-9) - ramp(time, end)
        cmp = np.where(time >= end - 98e-9, decisions[step] ^ invert_cmp, cmp)
    table = {"en": VDD * ramp(time, EN), "strobe": VDD * strobe, "cmp": VDD * cmp, "done": VDD * ramp(time, ends[-1])}
    for index, name in enumerate(plots.TRIM_BITS):
        table[name] = VDD * ((code >> (5 - index)) & 1)
    table["vod"] = np.zeros_like(time)
    table["vid"] = np.zeros_like(time)
    chosen = columns or list(table)
    write(path, ("time", time), {name: table[name] for name in chosen})
    return path, trials, decisions, final, ends[-1] - EN


@pytest.mark.parametrize("target", [37, 26, 0, 63])
def test_cal_decodes_each_strobe(tmp_path, target):
    path, trials, decisions, final, done = write_cal(tmp_path / "cal.txt", target)
    waves = plots.read(path, "time", ["en", "strobe", "cmp", "done", *plots.TRIM_BITS])
    marks = plots.cal_decisions(waves)
    assert list(marks["trial"]) == trials
    assert list(marks["decision"]) == decisions
    assert marks["final"] == final == target
    assert marks["done_us"] == pytest.approx(done * 1e6, abs=1e-3)


def test_cal_with_cmp_inverted_fails(tmp_path):
    path, *_ = write_cal(tmp_path / "cal.txt", 37, invert_cmp=True)
    waves = plots.read(path, "time", ["en", "strobe", "cmp", "done", *plots.TRIM_BITS])
    with pytest.raises(plots.PlotError, match="strobe 2 tries code 48"):
        plots.cal_decisions(waves)


def test_cal_with_a_strobe_missing_fails(tmp_path):
    path, *_ = write_cal(tmp_path / "cal.txt", 37, strobes=5)
    waves = plots.read(path, "time", ["en", "strobe", "cmp", "done", *plots.TRIM_BITS])
    with pytest.raises(plots.PlotError, match="5 strobes"):
        plots.cal_decisions(waves)


# whole run folder
def write_record(path):
    period = 100e-9
    time = np.arange(0, 70 * period, 0.5e-9)
    clock = VDD * ((time % period) < period / 2)
    source = 0.6 * np.sin(2 * math.pi * 4.84375e6 * time)
    edges = np.floor((time - period / 2) / period) * period + period / 2
    held = np.where((time % period) < period / 2, np.nan, 0.6 * np.sin(2 * math.pi * 4.84375e6 * edges))
    held = np.where(np.isnan(held), 0.0, held)
    return write(path, ("time", time), {"clk_src": clock, "vin_diff": source, "vout_diff": held})


def write_run(root):
    folder = root / "spec"
    write_settle(folder / "settle" / CORNER / "settle.txt")
    frequency, magnitude, phase, *_ = two_poles()
    write(folder / "loop" / CORNER / "loop.txt", ("frequency", frequency), {"tmag": magnitude, "tph": phase})
    write_cal(folder / "cal" / CORNER / "cal.txt", 37)
    write_record(folder / "record" / CORNER / "record.txt")
    return root


def test_command_line_writes_every_figure(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "final code 37" in printed
    for name in ["settle_transient", "hold_loop_bode", "cal_trace", "record_spectrum"]:
        assert (out / f"{name}.png").stat().st_size > 5000


def test_each_figure_names_the_run_that_made_it(tmp_path, monkeypatch):
    run = write_run(tmp_path / "run")
    notes = []
    finish = plots.finish
    monkeypatch.setattr(plots, "finish", lambda figure, out, note: (notes.append(note), finish(figure, out, note)))
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(tmp_path), "--only", "loop", "cal"]) == 0
    assert notes and all(note.endswith("make plots, 2000-01-01") for note in notes)
    notes.clear()
    assert plots.main([str(run), "--date", "2000-01-02", "--out", str(tmp_path), "--only", "loop",
                       "--source", "CI run of abc1234"]) == 0
    assert notes == [notes[0]] and notes[0].endswith("CI run of abc1234, 2000-01-02")


def test_missing_file_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec" / "loop" / CORNER / "loop.txt").unlink()
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(tmp_path), "--only", "loop"]) == 1
    assert "loop.txt: no such file" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    run = tmp_path / "run"
    write_settle(run / "spec" / "settle" / CORNER / "settle.txt", columns=("vod",))
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(tmp_path), "--only", "settle"]) == 1
    assert "clk_src" in capsys.readouterr().err


def test_missing_bit_fails(tmp_path, capsys):
    run = tmp_path / "run"
    columns = ["en", "strobe", "cmp", "done", "lt5", "lt4", "lt3", "lt1", "lt0", "vod"]
    write_cal(run / "spec" / "cal" / CORNER / "cal.txt", 37, columns=columns)
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(tmp_path), "--only", "cal"]) == 1
    assert "lt2" in capsys.readouterr().err


def test_garbled_number_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    path = run / "spec" / "cal" / CORNER / "cal.txt"
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(tmp_path), "--only", "cal"]) == 1
    assert "unreadable number" in capsys.readouterr().err


def test_wrong_scale_fails(tmp_path, capsys):
    run = tmp_path / "run"
    frequency, magnitude, phase, *_ = two_poles()
    write(run / "spec" / "loop" / CORNER / "loop.txt", ("time", frequency), {"tmag": magnitude, "tph": phase})
    assert plots.main([str(run), "--date", "2000-01-01", "--out", str(tmp_path), "--only", "loop"]) == 1
    assert "not frequency" in capsys.readouterr().err
