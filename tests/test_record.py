import math

import numpy as np
import pytest

from analysis import record

PERIOD = 100e-9
FIN = 4.84375e6
AMPLITUDE = 0.6


def clock(time):
    # high in the first half of each period (sample), with 1 ns edges centred on 0 and PERIOD / 2
    phase = time % PERIOD
    rising = np.clip((phase + 0.5e-9) / 1e-9, 0, 1) + np.clip((phase - PERIOD + 0.5e-9) / 1e-9, 0, 1)
    falling = np.clip((phase - PERIOD / 2 + 0.5e-9) / 1e-9, 0, 1)
    return 1.8 * (np.minimum(rising, 1) - falling)


def write_record(path, instant=0.3e-9, offset=0.0, spurs=(), cycles=70, step=0.25e-9, columns=("clk_src", "vin_diff", "vout_diff")):
    time = np.arange(0, cycles * PERIOD, step)
    source = AMPLITUDE * np.sin(2 * math.pi * FIN * time)
    held = np.empty_like(time)
    for index, moment in enumerate(time):
        start = math.floor(moment / PERIOD) * PERIOD
        sampled_at = start - PERIOD / 2 + instant if moment % PERIOD < PERIOD / 2 else start + PERIOD / 2 + instant
        value = AMPLITUDE * math.sin(2 * math.pi * FIN * sampled_at) + offset
        for frequency, level in spurs:
            value += level * math.sin(2 * math.pi * frequency * sampled_at)
        held[index] = value
    table = {"clk_src": clock(time), "vin_diff": source, "vout_diff": held}
    with open(path, "w") as out:
        out.write(" ".join(["time", *columns]) + "\n")
        for row in range(len(time)):
            out.write(" ".join(f"{value:.9e}" for value in [time[row], *(table[name][row] for name in columns)]) + "\n")
    return path


def test_instant_and_error_of_known_record(tmp_path):
    figures, held = record.measure(write_record(tmp_path / "r.txt", instant=0.3e-9, offset=0.5e-3))
    assert len(held) == 64
    assert figures["sample_instant_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["held_error_mv"] == pytest.approx(0.5, rel=0.05)
    assert figures["held_pp_v"] == pytest.approx(2 * AMPLITUDE, rel=0.01)


def test_instant_keeps_its_sign(tmp_path):
    figures, _ = record.measure(write_record(tmp_path / "r.txt", instant=-0.4e-9))
    assert figures["sample_instant_ns"] == pytest.approx(-0.4, abs=0.01)
    assert figures["held_error_mv"] < 0.05


def test_sfdr_of_a_known_spur(tmp_path):
    # a spur 70 dB below the signal, at 3 fin
    level = AMPLITUDE * 10 ** (-70 / 20)
    figures, _ = record.measure(write_record(tmp_path / "r.txt", spurs=[(3 * FIN, level)]))
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("first, second", [(-60, -75), (-75, -60)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    count = np.arange(64)
    samples = np.sin(2 * math.pi * 31 * count / 64)
    samples += 10 ** (first / 20) * np.sin(2 * math.pi * 5 * count / 64)
    samples += 10 ** (second / 20) * np.sin(2 * math.pi * 20 * count / 64)
    assert record.sfdr_db(samples) == pytest.approx(60, abs=0.01)


def test_spectrum_peaks_at_the_signal_bin():
    count = np.arange(64)
    levels = record.spectrum_db(np.sin(2 * math.pi * 31 * count / 64))
    assert int(np.argmax(levels)) == 31
    assert levels[31] == pytest.approx(0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.measure(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", columns=("clk_src", "vin_diff"))
    with pytest.raises(record.RecordError, match="vout_diff"):
        record.measure(path)


def test_garbled_number_fails(tmp_path):
    path = write_record(tmp_path / "r.txt")
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(record.RecordError):
        record.measure(path)


def test_short_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="hold phases"):
        record.measure(write_record(tmp_path / "r.txt", cycles=30))


def test_command_line_fails_without_file(tmp_path, capsys):
    assert record.main([str(tmp_path / "absent.txt")]) == 1


def test_command_line_prints_figures(tmp_path, capsys):
    assert record.main([str(write_record(tmp_path / "r.txt")), "--plot", str(tmp_path / "s.png")]) == 0
    printed = capsys.readouterr().out
    assert "held_error_mv = " in printed and "sfdr_db = " in printed
    assert (tmp_path / "s.png").stat().st_size > 1000
